Design review
=============

Each row is a way in which the design of sar8 could fail, the severity of that failure, what was done about it, and the test, run or open item that covers it. Rows R1 to R9 come from the design review of the plan, rows C1 to C4 from its second review, and rows R10 to R17 from its second round, which measured the extracted comparator of the first landing. Rows S1 onward are failures and costs that the project's own runs, checks and layouts found; rows S13, S14, S17, S18 and S22 are costs that the layouts accept, row S24 keeps the comparator from being rebuilt, and row S32 is the core's cost of it. A row whose part is not built yet is covered by its row in ``signoff/pending`` until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A ``convert`` run that held 21 conversions (three, plus three bisections of six transitions) would need 900 to 1,150 CPU-minutes, against 60 minutes of CI.
     - Blocks sign-off
     - ``convert`` makes two conversions over about 460 ns, and stops once the second has raised ``done`` after the measured period. Carry transitions move to ``carry`` on ``sar8_core`` with forced bit sequences and to ``carry_adc`` at three corners. The budget is kept in CPU-minutes for 2 cores. A ``convert`` run takes about 70 CPU-s against its 80 (Cost).
     - Cost; open: ``hearthlay:bench:carry``, ``hearthlay:bench:carry_adc``
   * - R2
     - At 5 MS/s the next rising ``clk`` starts a sample 150 ns after the falling edge, so a slow conversion never raises ``done``. The measure fails and the run is void, which counts as a crash and not as a catch.
     - Blocks sign-off
     - ``t_conv_ns`` is taken from the second conversion, after which ``clk`` stays low. The run stops at the first step after 462.5 ns at which ``done`` is high, and otherwise runs on to 612.5 ns, so a conversion of up to 300 ns gives its own time. The supply current is averaged over the 200 ns from the second sample, and a conversion cut short leaves it printed (Conversion bench, Figures).
     - ``tests/test_convert.py::test_a_second_conversion_cut_short_leaves_the_current``; ``signoff run`` rows ``conv_time`` and ``conv_time_mc``; fault ``tail_quarter`` (open: ``sar8:faults:tail_quarter``)
   * - R3
     - One deleted unit of 64 gives a DNL of 0.504 LSB without mismatch, so a catch at three corners rests on a margin of 0.004 LSB.
     - Blocks sign-off
     - The second entry, ``msb_unit_deleted_dnl``, names ``spec:dnl_mc``. Under the split scheme the deleted unit leaves code 127 without width, so the catch no longer rests on mismatch, and the ``loop`` bench takes the weights by transient from the extracted core (row R17). In the ``signoff run`` of commit 5c36af2 the entry fails ``dnl_mc`` in every sample, from 0.7548 to 1 LSB (Loop bench, Checks against a second method).
     - ``signoff run`` faults ``msb_unit_deleted`` and ``msb_unit_deleted_dnl``; ``tests/test_loop_model.py::test_split_msb_unit_deleted``, ``tests/test_loop.py::test_bench_names_the_missing_code_of_a_deleted_msb_unit``
   * - R4
     - A 1.14 um square MIM has 1.2996 um2, under the 1.30 um2 of MIM.f, so every unit and dummy would fail DRC.
     - Blocks sign-off
     - The unit floor is the larger of MIM.a and the square root of MIM.f, on the grid, which gives 1.145 um. ``hearthlay.tech.mim_floor`` reads both rules from the kit.
     - ``tests/test_devices.py::test_mim_floor_is_the_larger_of_width_and_area``, ``tests/test_cdac.py`` (MIM.a and MIM.f just past and just within); ``signoff run`` DRC of ``sar8_cdac``, whose 176 units and dummies a side are all at the floor
   * - R5
     - At ss, -40 C and 1.08 V a 1/0.13 um and 2/0.13 um transmission gate has about 120 kOhm at vdd/2, so a 0.1 V step leaves 6 LSB after 50 ns.
     - Misses a row at a crossing
     - The sampling switch is sized by a calculation at slow_hot (1.2/0.13 um NMOS, 2.4/0.13 um PMOS, 9.46 kOhm at vdd/2) and run at the crossing on the extracted core. There it leaves -4.6787 LSB after a sample from negative full scale to just above mid-scale, so ``sar8_sample_boot`` becomes the signed-off switch (Sampling switches and core, Settling from opposite full scale).
     - ``make studies`` (``benches/studies/core_settle.py``, ``benches/studies/switch_resistance.py``); open: ``hearthlay:review:settle_from_full_scale``, ``hearthlay:cell:sar8_sample_boot``, ``hearthlay:study:crossings``
   * - R6
     - ``pd`` falling 149 ns before a rising ``clk`` gives a wake of 304 ns, and the bench tested only the best phase.
     - Misses a row in use
     - The ``pd`` window is 20 ns to 60 ns before the rising edge. The bench wakes at the early end, which is the longest wake, and a sweep of the phase over a whole period runs outside CI. In the ``signoff run`` of commit cc36de0 the wake takes at most 227.14 ns at slow_hot and 182.81 ns over the 40 typical samples, against 300 ns.
     - ``signoff run`` rows ``wake_time`` and ``wake_time_mc``; open: ``hearthlay:study:pd_phase``
   * - R7
     - With one variant run in CI, the ``bootstrap`` deck measured the transmission gate and the bootstrapped layout had no DRC or LVS.
     - False stretch rows
     - ``sar8_sample_boot`` is a cell of its own, always listed in ``signoff/sar8.toml``, and the ``bootstrap`` bench names it.
     - ``signoff/sar8.toml`` lists the cell; its layout and bench are open (``hearthlay:cell:sar8_sample_boot``, ``hearthlay:bench:bootstrap``)
   * - R8
     - At ff, 1.32 V and 27 C a logic block of 800 transistors leaks 90 nA to 120 nA against 100 nA.
     - Misses a stretch row
     - The logic is bounded to 600 transistors and the row is budgeted at ff. A header switch on the logic supply is the mend if the row misses.
     - Open: ``hearthlay:bench:sleep``, ``hearthlay:cell:sar8_logic``
   * - R9
     - 45 uA at 1.2 V and 5 MS/s is 10.8 pJ a conversion, not the 6.5 pJ of the power basis.
     - Costs rework
     - The budget is 10.8 pJ and the estimate 6.5 pJ (27 uA). The extracted ADC draws 66.38 uA at typical, 59.20 uA at slow_hot and 76.58 uA at fast_cold, and up to 66.81 uA over the 40 typical samples (the ``signoff run`` of commit cc36de0), so the rows miss. The comparator's 31.44 uA and the loop's 27 uA at typical are each over their shares (row S5, and Loop logic, Timing).
     - ``signoff run`` rows ``supply_current`` and ``supply_current_mc``; open: ``sar8:spec:supply_current``, ``sar8:spec:supply_current_mc``, ``hearthlay:power:comparator``, ``hearthlay:power:logic``
   * - C1
     - No bench makes the sampling switch settle from a different voltage. ``convert`` starts with the top plates already near the test input, so a switch that is too slow passes ``wake_code``. At ss, -40 C and 1.08 V the plain gate (1/0.13 um and 2/0.13 um) has 122 kOhm at vdd/2, and with 250 fF a side the top plates are still 3.2 LSB apart (differential) after 50 ns when they start from opposite full scale. The case held, with a smaller error than the 24 LSB of a small-signal estimate, because the gate is far stronger over most of the step.
     - Misses a row at a crossing
     - ``convert`` holds the inputs at opposite full scale until ``pd`` falls, then applies the test input, and leaves the wake figures out unless each top plate lies within LSB/2 of its input when the wake sample ends. In the ``signoff run`` of commit cc36de0 the plates end within 0.15 LSB at the three corners. The bench has not run at the crossings, where the plain gate misses (row R5).
     - ``make studies`` (``benches/studies/plain_gate_settle.sp``; on the extracted core ``benches/studies/core_settle.py``, -4.6787 LSB at ss, -40 C, 1.08 V and +0.0654 LSB at slow_hot at the slowest input, row R5); ``tests/test_convert.py::test_a_plate_just_outside_half_an_lsb_fails_the_wake``; open: ``hearthlay:review:settle_from_full_scale``
   * - C2
     - Releasing ``pd`` while ``clk`` is low leaves the loop in the same state as just after a falling edge of ``clk``, so it can start a conversion of whatever the plates hold and raise ``done`` with a meaningless code before the first sample.
     - Misses a row in use
     - After ``pd`` falls the loop stays idle, with ``done`` low, until ``clk`` has risen and fallen. ``convert`` leaves the wake figures out, so that their rows fail, if ``done`` or the comparator clock rises before then.
     - ``tests/test_convert.py::test_a_rise_before_clk_has_risen_and_fallen_fails_the_wake``; ``signoff run`` rows ``wake_time`` and ``wake_code`` with their ``_mc`` rows; ``make check-logic``
   * - C3
     - Comparator noise taken at one common mode. Monotonic switching raises the common mode from vdd/2 at the first decision to nearly vdd at the eighth, where the input pair leaves saturation sooner, and the latch's own noise is left out.
     - Misses a row in use
     - The ``noise`` bench runs at the first and the last decision's common mode of the switching scheme's list and prints the larger total as ``vn_rms_mv``. Under the split scheme of row R11 these are vdd/2 and vdd/2 + 0.95 vdd/256. The total now includes the latch's share, referred to the input through stage one's gain at the latch's release (Comparator, Noise). In the extracted comparator of sizing run ``sizing-dcf09c9c4d``, ``signoff run`` gives 0.2868 mV at typical, 0.4235 mV at slow_hot and 0.2589 mV at fast_cold, and at most 0.3578 mV over the 40 typical samples (sample 12). Without the latch's share the same runs give 0.1452, 0.1776 and 0.1359 mV, and at most 0.1520 mV over the samples (sample 25). The two decisions' totals differ by at most 0.0008 mV. Stage one's gain at the release is 4.1 to 6.1 at the three corners and 4.8 to 6.4 over the samples, so the latch's share, 0.22 to 0.38 mV at the corners, is still the larger part.
     - ``signoff run`` rows ``comparator_noise`` and ``comparator_noise_mc``; ``tests/test_noise.py::test_latch_share_of_a_linear_stage_two_by_hand``
   * - C4
     - The cost table's rows add up to 70 + 12 + 14 + 14 + 25 = 135 CPU-minutes, which is 67.5 minutes on 2 cores even with perfect sharing, over the 60 minutes of CI.
     - Blocks sign-off
     - ``convert`` merges its second and third conversions. With ``clk`` held low it reads ``t_conv_ns``, the steady code and the supply current over the first 200 ns. The measured costs are in Cost.
     - Cost; ``tests/test_convert.py::test_deck_runs_through_the_measured_period_and_writes_the_table``
   * - R10
     - The tail search never acted. At a length of 0.5 um the smallest tail (0.6 um) summed 3.6 ns at the slowest input against 60 ns at slow_hot, so the search ended at its lower bound, stage one's gain at the latch's release stayed 1.7 to 2.6, and ``tail_quarter`` could not fail 150 ns.
     - Blocks sign-off
     - The tail is four equal fingers. Its length is the shortest rung of the ladder 0.5, 1, 2, 4, 8, 10, 12, 14, 16 um at which the smallest width (four fingers of 0.3 um) misses the budget. On the symmetric layout at the split scheme's common modes that is 10 um, where it sums 65.077 ns at slow_hot against 46.745 ns at 8 um (on the previous layout it was 8 um, run ``sizing-40375872f9``). The width search then runs at slow_hot and ss_cold and keeps the wider result, four fingers of 0.45 um, which sums 59.817 ns at slow_hot against 61.242 ns one fine step narrower (run ``sizing-dcf09c9c4d``).
     - ``make sizing`` (``doc/sizing.rst``, sections Tail length and Tail width); ``tests/test_sizing.py`` (ladder and search tests)
   * - R11
     - The comparator's offset changes with the decisions' common mode. In the extracted comparator of the first landing, typical, from 0.6 V to 1.14 V the change was 46.3 mV rms over 40 samples (4.9 LSB), 29.7 mV of it nominal from unequal wiring of dip and din, and DNL at code 128 is the first decision's offset less the eighth's.
     - Blocks sign-off
     - Split monotonic switching, one list in ``sar8/switching.toml``, holds the common mode at vdd/2 until the single unit of bit 7 lifts it by 0.95 vdd/256 before the eighth decision. The ``offset`` bench bisects the switching point at each decision's common mode on the extracted comparator. The symmetric layout is drawn (Comparator, Layout). It puts 5.14 fF of wiring on each of ``dip`` and ``din`` and 7.69 fF and 7.72 fF on ``outp`` and ``outn`` (0.50% apart), where the previous layout had 30.63 fF and 26.88 fF on the drains and 28.11 fF and 27.86 fF on the outputs. Without mismatch the switching point is 0.05 mV at the three corners, against 3.5 mV at typical on the previous layout. Under the split scheme the spread is 0 LSB at the three corners and at most 0.0039 LSB over the 40 typical samples, against 0.0078 to 0.0117 LSB and 1.0977 LSB under plain switching (23 of the 40 samples over 0.25 LSB), on the comparator of run ``sizing-dcf09c9c4d`` (Comparator, Offset across the common mode).
     - ``signoff run`` rows ``comparator_offset_spread`` and ``comparator_offset_spread_mc``; ``signoff sim signoff/sar8.toml offset -D scheme=plain``; ``make check-wiring``; ``make studies`` (``benches/studies/offset_check.py``); ``tests/test_offset.py``, ``tests/test_switching.py``
   * - R12
     - A ptap or ntap of 1.66 um or more on both sides gets a contact array over 4 by 4 at the Cnt.b spacing (0.18 um), which Cnt.b1 (0.20 um) refuses.
     - Misses DRC on a later block
     - Arrays with more than Cnt.b1's count of contacts on both sides are spaced by Cnt.b1, both read from the kit. A kit without Cnt.b1 is refused.
     - ``tests/test_devices.py`` (taps just past and just within the array limit in both directions, and ``test_taps_pass_signoff_drc``, which runs ``signoff`` DRC on every tap that the tests draw, up to 4.0 by 4.0 um)
   * - R13
     - A tail sized on the schematic. With 18 to 20 fF of wiring on dip and din against about 5 fF of the devices' own, a tail sized to 60 ns on the schematic sums about 265 ns once drawn.
     - Blocks sign-off
     - Every size that the searches try is drawn, extracted by ``signoff extract`` and simulated from its extracted netlist; the schematic is not simulated. Run ``sizing-dcf09c9c4d`` made 16 extractions and ends on the extracted symmetric comparator with 56.69 fF of wiring in all (174.63 fF on the previous layout), a tail of four fingers of 0.45 um by 10 um that sums 59.817 ns at slow_hot.
     - ``make sizing`` (``doc/sizing.rst``, run ``sizing-dcf09c9c4d``)
   * - R14
     - A long tail is a clock load. A 2.4 um width floor at the needed W/L means a length of 8 to 16 um and 0.2 to 0.4 pF switched eight times a conversion, 10 to 20 uA at 5 MS/s.
     - Costs rework
     - The tail is four fingers of the smallest finger that the search needs (0.45 um by 10 um). Its gate is 231.7 fF at typical (277.4 fF by W L eps/tox) and costs 8.80 uA at 5 MS/s. The comparator as a whole draws 31.55 uA at typical against its 10 uA share, most of it not through the tail's gate (row S5).
     - ``make sizing`` (``doc/sizing.rst``, section Clock load, run ``sizing-dcf09c9c4d``); open: ``hearthlay:power:comparator``
   * - R15
     - Top-plate or bit-line difference is DNL: at code 128, 1 fF of difference between 64 units and 63 moves the transition by about 0.23 LSB, and the first comparator's like nets differed by 1 to 2 fF.
     - Misses DNL rows
     - The two sides of ``sar8_cdac`` are one cell placed twice, the second mirrored about the axis, so their arrays, bit lines and drivers are mirror images. Every group of two or more units has its centroid on the array's centre, one TopMetal1 plate covers every unit alike out to a ring of shorted dummies, and the bit lines drop from tabs under the plates. In the extracted cell every weight lies within 0.041 unit of its count (``b1_vdd``), and the two top plates' parasitics are 19.512 fF each, 0.000 fF apart (Capacitor DAC, Extracted weights). In ``sar8_core`` the sampling switches, the TopMetal2 risers that take each plate out of its dummy ring and the comparator's inputs are mirror images too. There every weight still lies within 0.041 unit of its count and the top plates' parasitics are 31.251 fF each, 0.000 fF apart (Sampling switches and core, Extracted top plates and weights).
     - ``make check-dac`` and ``make check-core`` (in CI: weights within 0.1 unit, parasitics within 0.4 fF); ``tests/test_dac_check.py``, ``tests/test_core.py``
   * - R16
     - The cold crossing sets the tail, so the fault's catch is thin: with ss at -40 C 1.13 times slower, a quarter tail would give about 140 ns, plus a shortest loop of 19 ns, a 6% catch.
     - Costs rework
     - slow_hot binds in the extracted comparator (ss_cold sums 40.525 ns with the kept tail). The ``tail_quarter`` study adds the shortest loop of measured cell delays at slow_hot to the quarter tail's decisions: 80.011 ns and 10.109 ns, 90.120 ns in all, 39.9% under 150 ns. The quarter tail is only 1.34 times slower, so the conversion-time row does not catch the fault. On the extracted ADC ``convert`` gives 121.83 ns at slow_hot under the fault against 116.48 ns without it (the ``signoff run`` of commit cc36de0), 28.17 ns under the limit. The comparator's clock is high 93.90 ns in all against 80.20 ns, so the decisions slow by 1.17 times, less than the study's 1.34 because the clock now rises into one finger's gate in 0.461 ns (10 to 90%) against 0.897 ns. The same lighter load shortens the clock's low time between decisions from 35.85 to 27.51 ns, which takes back 8.34 ns of the 13.70 ns. The design is not weakened to catch the fault; it stays open with that figure, and the three-budget study shows how alpha_cmp moves it.
     - ``make sizing`` (``doc/sizing.rst``, section Quarter tail, run ``sizing-dcf09c9c4d``); ``tests/test_quarter.py``; ``signoff run`` fault ``tail_quarter``; ``make studies`` (``benches/studies/clock_phases.py``), ``tests/test_clock_phases.py``; open: ``sar8:faults:tail_quarter``, ``hearthlay:study:sizing_budgets``
   * - R17
     - The DAC's weights cannot be read by a linear analysis: in .ac an inverter at its rail has no gain, and in .op released top plates float.
     - Costs rework
     - ``benches/loop_weights.py`` samples mid-supply onto the extracted core's plates with the comparator in reset, then moves each group out of its sampling state in the direction a conversion moves it and back, one at a time, and reads each step. At typical every weight agrees with the extracted capacitance ratio within 0.48% (the devices on the plate, which the ratio leaves out, are 1.88%), and each step back cancels its step within LSB/8. One run takes about 2.5 CPU-s of ngspice at typical. The ``loop`` bench runs it at every corner and in every sample (Loop bench).
     - ``tests/test_loop_weights.py`` (one transient at typical against the DAC check); ``signoff run`` rows ``sndr``, ``dnl``, ``inl`` and their ``_mc`` rows
   * - S1
     - With a 2.4 um latch tail the latch left reset 54 ps to 115 ps after ``clk`` rose, before stage one had any gain (0.57 at slow_hot and vdd/2), so the latch's noise and offset were hardly divided down at all.
     - Misses a row in use
     - The latch tail was narrowed to 0.6 um. With the tail of row R10 and the release taken at vdd/5 (row S8), stage one's gain at the latch's release is 3.19 to 7.37 on the schematic over the three corners, the cold crossing and both common modes (study ``benches/studies/latch_release.py`` at the sizes of run ``sizing-dcf09c9c4d``), where the 2.4 um latch tail gives -8.59 to 3.64, and 4.115 to 6.080 in the extracted comparator at the three corners (``signoff run``, ``noise`` bench).
     - ``make studies`` (``benches/studies/latch_release.py``, schematic); ``stage_one_gain_first`` and ``stage_one_gain_last`` of the ``noise`` bench
   * - S2
     - The tail search of the sizing method assumed that a wider tail decides faster. In this double-tail comparator a wider tail also discharges stage one sooner and hands the latch a smaller split, so at a length of 0.5 um the smallest drawable tail already met 60 ns with 3.6 ns, and the search never acted.
     - Costs rework
     - The length ladder of row R10: the width search starts from a miss at 10 um. There a wider tail does decide faster, but weakly: from 1.2 um to 3.2 um the summed time falls only from 65.077 ns to 52.495 ns at slow_hot.
     - ``make sizing`` (``doc/sizing.rst``, section Tail width, run ``sizing-dcf09c9c4d``)
   * - S3
     - For a small input both comparator outputs rise together toward vdd/2 before the latch resolves, so a valid detection that fires on either output passing its threshold can see a decision before there is one.
     - Misses a row in use
     - None yet. The valid detection of ``sar8_logic`` must respond to the outputs' difference, not to a common rise.
     - Open: ``hearthlay:logic:valid_detect``
   * - S4
     - A ladder that doubles past 8 um. With the rungs 0.5, 1, 2, 4, 8, 16 um (run ``sizing-145ad0bf34``, ``python3 -m sizing --ladder 0.5,1,2,4,8,16``) the length lands at 16 um and the width search at 10.2 um, 163 um2 of gate; the reset check then widens reset1 to 0.8 um and reset2 to 0.7 um, the tail moves again to 11.0 um, and the run stops with "reset and tail widths still moved after 3 rounds". The summed time grows faster than the length, so a doubling step overshoots.
     - Costs rework
     - The ladder takes 2 um steps past 8 um (8, 10, 12, 14, 16 um), so on the symmetric layout it lands at 10 um, the width search at 1.8 um, and the rounds settle at the smallest reset switches, 0.3 um for both (run ``sizing-dcf09c9c4d``). On the previous layout it landed at 8 um.
     - ``make sizing`` (``doc/sizing.rst``, section Tail length); ``tests/test_sizing.py`` (ladder tests)
   * - S5
     - The comparator draws 31.55 uA at typical, 28.15 uA at slow_hot and 35.50 uA at fast_cold at 5 MS/s (run ``sizing-dcf09c9c4d``), against its 10 uA share of the power budget. The tail's gate is 8.80 uA of it at typical. Most of the rest is supply charge while clk is high: stage two's reset switches hold outp and outn low until stage one has fallen, while the latch's tail and PMOS already pull them up, and the long tail makes that fall slow.
     - Misses a row in use
     - None yet. ``convert`` measures 66.38 uA for the whole ADC at typical (the ``signoff run`` of commit cc36de0), over the 60 uA of ``supply_current``. The comparator's share is open until its charge per decision is cut.
     - ``make sizing`` (``doc/sizing.rst``, section Clock load, run ``sizing-dcf09c9c4d``); open: ``hearthlay:power:comparator``
   * - S6
     - At a short tail the extracted comparator decides the wrong way. With the smallest width at 0.5 um (slow_hot and ss_cold) and at 1 um (ss_cold), at the second decision's common mode (0.81 V) the decision does not change sides between -67.5 and +67.5 mV, so its offset there is larger than vdd/16.
     - Misses a row in use
     - The ladder does not take such a rung as a miss and goes on, and a rung that decides the wrong way at the ladder's end fails the step. The kept comparator of run ``sizing-dcf09c9c4d`` changes sides within 0.05 mV at every decision's common mode.
     - ``tests/test_sizing.py::test_ladder_passes_a_rung_that_decides_the_wrong_way``, ``tests/test_sizing.py::test_ladder_fails_when_its_last_rung_decides_the_wrong_way``; ``make sizing`` (``doc/sizing.rst``, sections Tail length and Balances, run ``sizing-dcf09c9c4d``)
   * - S7
     - The comparator kept by run ``sizing-2c2fc89f01`` had an offset without mismatch that moved with the decisions' common mode under plain switching: from 2.192 mV at the first decision to 7.029 mV at the eighth at slow_hot, and from 1.178 mV to 10.456 mV at ss_cold, a change of 9.278 mV, 1.1 LSB at 1.08 V.
     - Blocks sign-off
     - The split scheme of row R11, and the symmetric layout. At the split scheme's common modes the kept comparator's switching point without mismatch is 0.049 mV at every decision at slow_hot and 0.016 mV at ss_cold, so it does not move within the sizing's bisection step of LSB/256 (run ``sizing-dcf09c9c4d``). On the previous layout it moved from 1.631 mV to 1.664 mV at slow_hot.
     - ``make sizing`` (``doc/sizing.rst``, section Balances, run ``sizing-dcf09c9c4d``); ``signoff run`` rows ``comparator_offset_spread`` and ``comparator_offset_spread_mc``
   * - S8
     - With the tail of row R10 the ``noise`` bench found no decision at typical and in 32 of 40 samples, and at slow_hot read an integration of 9 ps and a gain of 0.001. Integration now lasts 2.3 ns to 10.5 ns, past the bench's 2 ns window, and while stage two's reset switches hold the outputs against the latch's tail the outputs sit at up to 0.11 vdd and the clock edge kicks them to 0.10 vdd, so a release taken at vdd/10 fired on the kick.
     - Misses a row in use
     - The decision transient runs 30 ns, and the release is taken at vdd/5. An output at or above vdd/5 at the clock edge is not held in reset and fails the bench. The latch-release study takes the same level and window.
     - ``tests/test_noise.py`` (window tests with held outputs and a clock kick, outputs just at and just under vdd/5); ``signoff run`` rows ``comparator_noise`` and ``comparator_noise_mc``
   * - S9
     - The tail that the budget sets does not raise stage one's gain at the latch's release. The ``noise`` bench of row S8, run on the extracted comparator of landing 8a2bfe7 (tail 0.6 um by 0.5 um) and on this one (tail of run ``sizing-2c2fc89f01``), gives at the first and the last decision's common mode 3.313 and 2.501 against 3.437 and 2.669 at typical, 2.963 and 2.625 against 2.830 and 2.292 at slow_hot, and 3.125 and 2.202 against 3.830 and 2.754 at fast_cold. Over the 40 typical samples the least gain falls from 2.827 to 1.202 (sample 28), where stage two's mismatch holds one output at 0.14 vdd and lets it reach vdd/5 before the drains have fallen. The noise of stage one falls from 0.3302 mV to 0.1514 mV at typical, since integration lasts longer.
     - Misses a row in use
     - None in that landing. A slower integration gives stage one a longer time but no larger gain, which the pair's gm/I and the drains' swing set. On the symmetric layout the gain at the release is 4.115 to 6.080 at the three corners and 4.791 to 6.376 over the 40 typical samples (``signoff run``, sizes of run ``sizing-dcf09c9c4d``), and the latch's share, referred through it, is part of the ``noise`` bench's total (row C3).
     - ``signoff run`` (``noise`` bench, ``stage_one_gain_first``, ``stage_one_gain_last``, ``vn_latch_first_mv`` and ``vn_latch_last_mv``); rows ``comparator_noise`` and ``comparator_noise_mc``
   * - S10
     - The comparator's switching point is large. Over the 40 typical samples the first decision's is 0.31 mV on average with a standard deviation of 11.1 mV, and reaches 30.45 mV (3.2 LSB) in sample 6 (``signoff run``, sizes of run ``sizing-dcf09c9c4d``; 6.81 mV, 24.5 mV and 57.4 mV on the previous layout). It is the same at every decision under the split scheme, so it costs no DNL, but it shifts the transfer curve. A -1 dBFS sine leaves 130 mV at each end of the input range without offset, and 100 mV at one end in sample 6.
     - Costs margin
     - None needed. The ``loop`` bench carries each sample's switching points, found inside the extracted core, into SNDR, DNL and INL. In the ``signoff run`` of commit 5c36af2 they lie between -26.22 mV and +24.76 mV, the -1 dBFS sine keeps about 14 LSB of the range at each end, and over the 40 samples SNDR is at least 48.296 dB and DNL at most 0.2253 LSB (Loop bench, Results). The shares of the input pair and the latch were not separated.
     - ``signoff run`` (``offset`` bench, ``offset_1_mv``; ``loop`` bench, ``offset_1_mv`` to ``offset_8_mv``); rows ``sndr_mc``, ``dnl_mc`` and ``inl_mc``
   * - S11
     - The ``noise`` bench measured a mismatch sample far from its switching point. In the first ``signoff run`` on the symmetric layout, with the transients at 1 mV either side of zero, ``comparator_noise_mc`` failed in 9 of the 40 samples, up to 3.4756 mV in sample 6. That sample's switching point is +30.45 mV, so the +1 mV transient was far from balance, and at the held point of stage two one output was already pulled down (``outp`` at 0.04 V, ``outn`` at 0.37 V). The latch's share rose to 3.47 mV, against 0.27 mV once the transients were centred.
     - Blocks sign-off
     - At each common mode the bench first finds the switching point by the ``offset`` bench's bisection, and its two transients straddle it by 1 mV either side. The bench fails if the switching point is not found. Sample 6 now gives 0.3052 mV, and the worst sample 0.3578 mV (sample 12).
     - ``tests/test_noise.py::test_decision_decks_straddle_the_switching_point``, ``test_balances_come_from_one_bisection_per_distinct_common_mode``, ``test_bench_fails_when_the_switching_point_is_not_found``; ``signoff run`` rows ``comparator_noise`` and ``comparator_noise_mc``
   * - S12
     - The latch's share weights stage two's window T_2 evenly, but the latch amplifies early noise more than late noise. With the latch's time constant read from the last decision's transient, the share would be 1.15, 1.13 and 1.22 times larger at typical, slow_hot and fast_cold, and the largest total 0.47 mV at slow_hot instead of 0.4235 mV (``signoff run``, sizes of run ``sizing-dcf09c9c4d``; 1.19 to 1.34 on the previous layout).
     - Costs margin
     - None. The time constant cannot be read reliably in every sample: in samples 2, 6 and 23 the output split passes through zero during T_2, so no single time constant describes the window. The understatement is left in the figure (Comparator, Noise, Method).
     - Comparator, Noise (Method); ``signoff run`` rows ``comparator_noise`` and ``comparator_noise_mc``
   * - S13
     - The input pair is no longer common-centroid. MINP's units lie on the left of the axis and MINN's on the right, their gates' centroids 4.31 um apart, so a linear gradient across the pair shifts the switching point, alike at every decision.
     - Costs margin
     - None. The symmetric block needs it, because the common-centroid pair crossed ``dip`` and ``din``, and a shift that is the same at every decision costs no DNL (Comparator, Layout). It moves the transfer curve as the switching point of row S10 does.
     - ``signoff run`` rows ``comparator_offset_spread`` and ``comparator_offset_spread_mc``; ``offset`` bench, ``offset_1_mv``
   * - S14
     - The DAC's bit lines couple to each other more than to their capacitors. Up to six lines run under each column of units at minimum space, beside the bottom plates of neighbouring units, so in the extracted ``sar8_cdac`` the MSB halves' lines carry 124.2 fF and 144.7 fF of wiring against 70.5 fF of their own MIMs and drains, and 38.9 fF of it between the two halves. With every line on Metal3 it was 170 fF and 206 fF of coupling.
     - Costs margin
     - Like lines are kept two slots apart by alternating Metal3 and Metal2 under each column. The coupling costs no accuracy, since every line is held by its driver, but the drivers are sized for it and it draws supply charge on every switching; the supply-current rows, measured by ``convert``, carry it. Wider line spacing would take a larger unit pitch.
     - Capacitor DAC, Wiring per net (``make studies``, ``benches/studies/wiring.py``); open: ``sar8:spec:supply_current``
   * - S15
     - The kit's KLayout deck does not check how near a Via4 may come to a MIM, but its Magic deck keeps a Via4 0.81 um from the MIM over it (MIM.i). A bottom plate contacted from below inside its 0.6 um of Metal5 would pass sign-off and break that rule.
     - Misses DRC on a later block
     - Each unit's bottom plate carries a tab with its Via4 at 0.81 um from the MIM, read by ``hearthlay.tech.mim_rules`` from the kit's Magic deck, at the cost of 0.45 um of pitch a row.
     - ``tests/test_cdac.py::test_mim_rules_come_from_the_kit``; ``hearthlay.structures.cap_array``
   * - S16
     - A switching bit line kicks the lines it couples to, and the disturbed group moves the top plate until its holding device pulls it back. With the least holding devices (0.3 um NMOS, 0.6 um PMOS) the rise of ``b1_vss`` kicked ``b1_vdd`` by 212 mV, 54 mV at the top plate, and the top plate took 3.083 ns to settle to LSB/4 at slow_hot, against 3.925 ns. The switching driver alone would have taken under 2 ns.
     - Costs margin
     - The MSB halves' holding devices are doubled, ``b1_vss``'s NMOS to 0.6 um and ``b1_vdd``'s PMOS to 1.2 um. The slowest step is now ``b1_vdd`` at 2.162 ns at slow_hot, 1.932 ns at ss, -40 C, 1.08 V (Capacitor DAC, Drivers).
     - ``make studies`` (``benches/studies/dac_settle.py``); ``tests/test_dac_settle.py``
   * - S17
     - The switching list assumes an array gain of 0.95, and the DAC alone gives 0.942 at typical (19.512 fF of top-plate parasitic on 315.11 fF of array); the core will add the comparator's inputs and the sampling switches.
     - Costs margin
     - None. The gain sets only the common modes of the sizing and the benches, and 0.942 against 0.95 moves the eighth decision's common mode by 0.04 mV. The ``loop`` bench takes the gain from the extracted core's weights, 0.8976 at typical, 0.9045 at slow_hot and 0.8897 at fast_cold (Loop bench, Results).
     - ``make check-dac``; ``signoff run`` (``loop`` bench, ``gain_p`` and ``gain_n``)
   * - S18
     - The common-centroid placement balances each group's centroid but not its share of the array's edge. Of the 44 units on the edge of the 8 by 16 array, ``b3_vss`` has all 8 of its own and ``b3_vdd`` 2 of 8; an edge unit that differed from an inner one would weigh ``b3_vss`` against ``b3_vdd``.
     - Costs margin
     - None. The dummy ring gives the edge units an inner unit's surroundings, and in the extracted cell ``b3_vss`` weighs 8.0232 units against ``b3_vdd``'s 8.0116. Systematic gradients beyond a linear one are not modelled here.
     - ``make check-dac``; Capacitor DAC, Layout
   * - S19
     - The generators accepted sizes that the kit's deck refuses: a ptap of 0.3 by 0.3 um (Act.d, pSD.k) or 0.4 by 0.4 um (pSD.k), an ntap of 0.3 by 0.3 um (Act.d), an n ring of 0.385 um inside (Act.e), a p ring of 0.55 um inside (pSD.l), and a short-gate device under 0.3 um of gate length (Gat.d, and Cnt.f at 0.13 to 0.2 um). A p ring whose inside is narrower than 0.37 um also fails pSD.b at any length, because its pSD opening is then a notch under the pSD space.
     - Blocks sign-off of a block that uses such a size
     - Each generator refuses below its floor, with the value, the device and the rule named, every value read from the kit's rule file (Library, Floors). The gallery draws every floor, DRC- and LVS-clean.
     - ``tests/test_floors.py``, ``tests/test_gallery.py``; ``signoff run signoff/library.toml --only drc,lvs``
   * - S20
     - The least finger was the least contacted Activ, 0.3 um, so a 0.15/1 um mirror unit, the size that a weak-current tail needs for its W/L, could not be drawn.
     - Blocks a design
     - A finger under 0.3 um is drawn as a dog bone down to Act.a, its contacts Gat.d + Cnt.c from the gate (Library, Devices). The gallery's least nmos, pmos, pair and mirror cases are 0.15 um fingers.
     - ``tests/test_floors.py``; ``signoff run signoff/library.toml --only drc,lvs``
   * - S21
     - A refused size inside the symmetric block named the rule but not the device, so a refused tail could not be told from a refused pair.
     - Costs time
     - Every unit that a row draws prefixes its refusal with its name, and the comparator's tail with ``MTAIL``.
     - ``tests/test_floors.py``
   * - S22
     - The 1:4 mirror of 0.15/1 um units at 0.3 uA carries 8.2% more than four times its input with the output at vdd/2, and spreads by 16.5% (one standard deviation) over the mismatch samples, so a tail drawn from it is neither exact nor tight.
     - Costs margin
     - None in the library. The error is the output's drain voltage (it is -0.009% with both drains at 0.327 V), and the spread matches the Pelgrom hand calculation (16.7%). A block that uses the mirror sizes for both (Library, Mirror figures).
     - ``make check-mirror``; ``tests/test_mirror_study.py``
   * - S23
     - Two stacked rows of the symmetric block in n rings, with no track between them, left their wells 0.61 um apart, under the 0.62 um of NW.b.
     - Blocks DRC of a block that stacks them
     - The next ring moves up until the wells lie NW.b apart. The gallery's ``lib_symmetric_wells`` case draws two such rows, and fails NW.b without the fix.
     - ``tests/test_symmetric.py``; ``signoff run signoff/library.toml --only drc,lvs``
   * - S24
     - The rebuilt comparator does not fit the 60 fF of wiring that ``make check-wiring`` allows. The rebuild puts a 1/0.13 um clock switch over a 2:8 current mirror of 0.15/1 um units (``structures.mirror_side``), a 0.15/8 um PMOS reference on ``pd``, a PMOS bias capacitor, a current-limited latch tail and two inverters a side in the symmetric block. It was drawn three ways, each DRC- and LVS-clean in ``signoff run --only drc,lvs`` and measured by ``make check-wiring``. With the reference row on top and the capacitor in the latch PMOS row, the total was 117.39 fF, of which 33.54 fF was on ``nb``. With the reference and capacitor in a row under the tail, so that ``nb`` needs no trunk, it was 118.07 fF. Without the reference branch and the capacitor it was still 95.10 fF, and 83.70 fF with one inverter a side. The old comparator took 56.69 fF. The current source's nets alone (``nb``, ``cs``) carry 23.6 fF, which matches the 23.7 fF of the gallery's 1:4 mirror.
     - Blocks the rebuild
     - None in this landing. The limit stands, and the comparator of run ``sizing-dcf09c9c4d`` stays signed off. A layout that fits needs routing over the devices, or a budget that counts the added nets, which is outside this issue.
     - ``make check-wiring``; open: ``hearthlay:check:comparator_rebuild``
   * - S25
     - The loop's latches were set by a bit's token and an output alone. So a common rise of both outputs, which the valid gate rightly ignores, would have set both latches of the bit and moved both halves on both sides. The gate-level bench found it by forcing both outputs high at the third decision.
     - Blocks sign-off
     - Every token is gated by valid as well, so a latch is set only while the outputs differ. With this and the fix of row S26 the loop went from 596 to 588 transistors, because the tie cell, the clear's buffer, two code buffers and two of the four delay cells went, and the input buffers of row S30 bring it back to 596.
     - ``make check-logic``; the common-rise runs of the logic's timing study
   * - S26
     - The first token is high whenever the token flops are cleared. A clear that came while an output was still high (``pd`` rising just after a decision) let the first bit's latch be set against the clear until the comparator reset, so ``d7`` and ``cp1_vdd`` rose for about the comparator's reset time.
     - Costs margin
     - The first token is also gated by the clear, which the flops give the others.
     - ``make check-logic``
   * - S27
     - The Verilog written for the loop named 20 instances like the nets they drive, which Icarus refuses. The SPICE netlist was not affected.
     - Blocks a check
     - The instances carry a role word (``step_flop3``, ``token_gate3``), and the netlist check refuses an instance named like a net.
     - ``tests/test_logic.py``
   * - S28
     - The plan drives every bottom plate to vss while ``pd`` is high. The loop's clear puts the vdd halves at vdd instead, the sampling state.
     - Costs nothing measured
     - None. Gating the 13 vdd-half controls with ``pd`` takes 52 transistors, over the 600 of the loop's budget. The DAC's drivers are static CMOS, so either state draws only leakage in sleep, and the first sample after wake sets the plates again.
     - ``make check-logic`` (the sampling state under ``pd``)
   * - S29
     - OpenROAD laid its Metal2 tracks from the die's corner, 2 um left of the rows, so no track ran through the pins' centres on the 480 nm pitch. The router jogged to every pin.
     - Costs margin
     - The room left of the rows is four Metal2 pitches, and the tracks are laid from the corner with the kit's pitches.
     - ``make logic``; ``tests/test_rows.py``
   * - S30
     - Each comparator output fed the XOR and eight set gates directly, about 27 fF of cell inputs at the kit's slow Liberty before wiring, against the 8 fF on each output that the comparator's sizing assumes. The unbuffered latch's decision time grows with that load.
     - Blocks sign-off
     - Each output enters the loop through one sg13g2_buf_2 (2.45 fF of input at the slow Liberty) in the top row beside its pin. The extracted load is measured by the logic's timing study (Loop logic, Timing).
     - ``make check-logic``; the logic's timing study
   * - S31
     - A moving input couples onto its held top plate through the sampling cell. With the switch's drain and source columns side by side and the input and plate tracks adjacent, the extracted coupling was 1.89 fF, 0.5% of the plate. A full-scale input near Nyquist moves by up to about 1.4 V between the sample and the last decision, which would move the plates' difference by about 0.9 LSB.
     - Misses SNDR rows
     - The input and plate tracks lie at opposite ends of the channel and the switch's gate column lies between its drain and source columns. The coupling is 0.64 fF in the cell and 0.71 fF in the extracted core, about 0.3 LSB in the same case. No bench yet runs a moving input through a conversion.
     - ``tests/test_core.py``; open: ``hearthlay:review:hold_feedthrough``
   * - S32
     - The core is drawn around the comparator of run ``sizing-ce1846de8f``, which has no ``pd`` and no reference branch, so the core takes ``pd`` for its sampling switches only, and the rebuilt comparator will need the core drawn again and its top plates checked again (the plan's review, third round, row R24).
     - Costs rework
     - The core's generator places whatever ``sar8.comparator`` draws, so the redraw is a rebuild, and ``make check-core`` runs in CI.
     - ``make check-core``; open: ``hearthlay:review:core_comparator_pd``, ``hearthlay:check:comparator_rebuild``
   * - S33
     - The dummies' TopMetal1 band is a closed ring round each top plate, so the plate cannot leave its array on TopMetal1.
     - Blocks sign-off
     - A TopVia2 on each plate takes a TopMetal2 riser across the band, mirrored on the two sides. It adds 11.74 fF of wiring to each plate, most of it to ``vss``, and leaves every weight where the DAC alone had it.
     - ``make check-core``; ``signoff run`` (drc, lvs, pex of ``sar8_core``)
   * - S34
     - The core's cells are placed with their own labels, and the comparator's ``clk`` label names a net that is ``ck`` in the core while the sampling cell's ``clk`` is another net, so a flat extraction would find two nets of one name.
     - Blocks sign-off
     - The core strips the labels and pin shapes of the cells it places and labels every port in its own cell.
     - ``tests/test_core.py``; ``signoff run`` (lvs of ``sar8_core``)
   * - S35
     - The ``loop`` bench must measure the comparator's offsets and noise inside the extracted core within about 10 CPU-s a run. A 21 ns decision transient of the extracted core at typical, from its operating point, takes 1.4 CPU-s, so the ``offset`` bench's bisection (about 34 transients of a 30 ns window) would take 30 to 47 CPU-s a run. The ``noise`` bench took 35 to 40 CPU-s a run on the comparator alone, 25 CPU-minutes for its 43 runs, against 5 CPU-s a run.
     - Blocks sign-off
     - ``benches/loop_offsets.py`` bisects in one ngspice session, stops each trial once the outputs have parted, spans 8 LSB either side on the 1/32 LSB grid, and starts the second common mode from the first one's interval. ``benches/loop_noise.py`` runs all four decision transients in one session at a 20 ps step and stops each once decided. The ``noise`` bench stops its transients the same way at a 10 ps step and runs its static case once, at typical without mismatch, and the ``offset`` bench stops its trials too. In the ``signoff run`` of commit 5c36af2 ``loop`` took 9.75 to 15.13 CPU-s of ngspice a run; one typical run of ``noise`` took 4.80 CPU-s and of ``offset`` 2.61 CPU-s. ``loop`` and ``noise`` take about 12.2 CPU-minutes for their 43 runs, within their 14; with ``offset`` the three take about 14.3 (Loop bench, Cost).
     - ``tests/test_loop_offsets.py``, ``tests/test_loop_noise.py``, ``tests/test_noise.py::test_decision_transient_stops_once_decided``, ``tests/test_offset.py::test_each_trial_stops_once_decided``; Cost
   * - S36
     - Signoff's mismatch draws each device's parameters in netlist order from the run's seed, so sample k of a bench on the extracted core is another random sample of the comparator than sample k of the ``offset`` bench on the comparator alone. Sample 6 gives the comparator alone +30.52 mV and the comparator inside the core -11.74 mV.
     - Misleads a comparison
     - None needed. A sample's figures are compared only within one netlist, and the statistics agree: over the 40 samples the switching point's standard deviation is 11.03 mV inside the core against 11.05 mV alone, and the two common modes' points differ by at most 0.031 LSB.
     - ``python3 -m benches.loop_offsets`` with each of the 40 typical samples' headers of the last ``signoff run``, run once outside CI
   * - S37
     - Inside the core the comparator's inputs are floating plates, and the open sampling switches' leakage noise falls on them and rises toward low frequency. The ``.noise`` run of the ``loop`` bench integrates stage one's noise from DC, its density held flat below 1 kHz, while a plate gathers that noise only between the end of sampling and the decision. At slow_hot the four PMOS devices of the open switches are the largest contributors to the drains' noise at the plates, and stage one's share is 0.2218 mV inside the core against 0.1776 mV alone (``signoff run`` of commit 5c36af2).
     - Costs margin
     - None. The comparator's noise in the loop is 0.4505 mV at slow_hot against 0.4238 mV alone, and SNDR 48.555 dB against 45 dB. At typical and fast_cold the totals agree within 1.2%.
     - Loop bench, Noise inside the core against the comparator alone; ``signoff run`` (``loop`` bench, ``core_vn_stage_one_first_mv``)
   * - S38
     - The ``offset`` bench wrote its common modes as an ngspice vector and indexed it, and ngspice cannot index a vector of one, so a bisection at a single common mode stopped with an error. Neither scheme of the list has a single distinct common mode, but a scheme whose first and last decisions shared one would reach it through the ``noise`` bench's bisection.
     - Costs rework
     - The vector holds the last level once more and the loop runs over the levels given.
     - ``tests/test_offset.py::test_one_common_mode_is_bisected_alone``
   * - S39
     - The ADC's routing adds about 13 fF to each of the comparator's outputs (23.27 fF on ``outp`` and 23.77 fF on ``outn`` in the extracted ADC), while the comparator's sizing loaded each output with the loop's 5.64 fF alone. The latch's tail is current-limited, so its decision time grows with the load, and the summed decision time in the ADC will exceed the sizing's.
     - Misses a row in use
     - None needed. ``convert`` gives 116.48 ns at slow_hot on the extracted ADC and at most 72.14 ns over the 40 typical samples (the ``signoff run`` of commit cc36de0), within 150 ns. Against the core and the loop stitched without the routing, the routing adds 1.7 to 5.2 ns (Conversion bench, Results).
     - ``signoff run`` rows ``conv_time`` and ``conv_time_mc``; Top level, Wiring
   * - S40
     - In the ``convert`` bench, ngspice stopped typical sample 16 at 118.03 ns with a timestep too small at ``xlogic_xhold_gatep4_net1``, the node between two series NMOS devices of a hold gate in the loop, which floats while both are off. Signoff counts the run as one that gave no value, so the four ``_mc`` rows of ``convert`` fail.
     - Blocks sign-off
     - The deck sets ``gmin`` to 1e-11 S. The sample then runs through with the same figures as with ``rshunt`` at 1e15 Ohm, and the typical run's figures are those of the default to the last digit printed. The leakage that it adds moves a held plate by at most 0.005 LSB over 300 ns (Conversion bench, Time step). In the ``signoff run`` of commit cc36de0 all 40 samples give every figure.
     - ``tests/test_convert.py::test_deck_gmin_moves_a_held_plate_by_under_a_hundredth_of_an_lsb``; ``signoff run`` rows ``conv_time_mc``, ``supply_current_mc``, ``wake_time_mc`` and ``wake_code_mc``
   * - S41
     - ``.ci/run`` takes 77.6 to 91.3 CPU-minutes of its 110 in two runs before ``carry`` and ``carry_adc`` exist, whose budgets add 23. ``loop`` takes 8.72 CPU-minutes against 7, and the build, checks, pytest and faults other than ``tail_quarter``, with the 40 ``loop`` runs of ``msb_unit_deleted_dnl``, about 24.9 against 12 (Cost).
     - Blocks sign-off
     - None yet. ``convert`` runs 8 CPU-minutes under its 61, and ``noise`` with ``offset`` 2.15 under their 7, which does not cover the rest. ``loop`` and the rest are shortened before the carry benches are added.
     - Cost (``bash benches/cost.sh``); open: ``hearthlay:cost:budget``
