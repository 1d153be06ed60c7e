Design review
=============

Each row is a way in which the design of sar8 could fail, the severity of that failure, what was done about it, and the test, run or open item that covers it. Rows R1 to R9 come from the design review of the plan, rows C1 to C4 from its second review. A row whose part is not built yet is covered by its row in ``signoff/pending`` until the part exists.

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
     - ``convert`` makes three conversions. Carry transitions move to ``carry`` on ``sar8_core`` with forced bit sequences and to ``carry_adc`` at three corners. The budget is kept in CPU-minutes for 2 cores.
     - Open: ``hearthlay:bench:convert``, ``hearthlay:study:cost``
   * - R2
     - At 5 MS/s the next rising ``clk`` starts a sample 150 ns after the falling edge, so a slow conversion never raises ``done``. The measure fails and the run is void, which counts as a crash and not as a catch.
     - Blocks sign-off
     - ``t_conv_ns`` is taken from a conversion with ``clk`` held low for 500 ns. The 5 MS/s frame stays for the supply current and the steady code.
     - Open: ``hearthlay:bench:convert``, ``hearthlay:fault:tail_quarter``
   * - R3
     - One deleted unit of 64 gives a DNL of 0.504 LSB without mismatch, so a catch at three corners rests on a margin of 0.004 LSB.
     - Blocks sign-off
     - The DNL entry of ``msb_unit_deleted`` names ``spec:dnl_mc``, where mismatch adds to the systematic error. Transitions are taken noise-free from linear-analysis weights.
     - Open: ``hearthlay:fault:msb_unit_deleted``
   * - R4
     - A 1.14 um square MIM has 1.2996 um2, under the 1.30 um2 of MIM.f, so every unit and dummy would fail DRC.
     - Blocks sign-off
     - The unit floor is the larger of MIM.a and the square root of MIM.f, on the grid, which gives 1.145 um. ``hearthlay.tech.mim_floor`` reads both rules from the kit.
     - ``tests/test_devices.py::test_mim_floor_is_the_larger_of_width_and_area``; DRC of ``sar8_cdac`` is open (``hearthlay:cell:sar8_cdac``)
   * - R5
     - At ss, -40 C and 1.08 V a 1/0.13 um and 2/0.13 um transmission gate has about 120 kOhm at vdd/2, so a 0.1 V step leaves 6 LSB after 50 ns.
     - Misses a row at a crossing
     - The sampling switch and the comparator tail are sized at slow_hot and at that crossing. If the plain gate still fails there, ``sar8_sample_boot`` becomes the signed-off switch.
     - Open: ``hearthlay:study:crossings``, ``hearthlay:study:sizing``
   * - R6
     - ``pd`` falling 149 ns before a rising ``clk`` gives a wake of 304 ns, and the bench tested only the best phase.
     - Misses a row in use
     - The ``pd`` window is 20 ns to 60 ns before the rising edge. The bench wakes at the early end, which is the longest wake, and a sweep of the phase over a whole period runs outside CI.
     - Open: ``hearthlay:bench:convert``, ``hearthlay:study:pd_phase``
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
     - The budget is 10.8 pJ and the estimate 6.5 pJ (27 uA).
     - Open: ``sar8:spec:supply_current``, ``sar8:spec:supply_current_mc``
   * - C1
     - No bench makes the sampling switch settle from a different voltage. ``convert`` starts with the top plates already near the test input, so a switch that is too slow passes ``wake_code``. At ss, -40 C and 1.08 V the plain gate (1/0.13 um and 2/0.13 um) has 122 kOhm at vdd/2, and with 250 fF a side the top plates are still 3.2 LSB apart (differential) after 50 ns when they start from opposite full scale. The case held, with a smaller error than the 24 LSB of a small-signal estimate, because the gate is far stronger over most of the step.
     - Misses a row at a crossing
     - ``convert`` will hold the inputs at opposite full scale until ``pd`` falls, then apply the test input, and require the top plates to be within LSB/2 of it when sampling ends. It runs at the crossings too.
     - ``make studies`` (``benches/studies/plain_gate_settle.sp``); the bench rule is open as ``hearthlay:review:settle_from_full_scale``
   * - C2
     - Releasing ``pd`` while ``clk`` is low leaves the loop in the same state as just after a falling edge of ``clk``, so it can start a conversion of whatever the plates hold and raise ``done`` with a meaningless code before the first sample.
     - Misses a row in use
     - After ``pd`` falls the loop stays idle, with ``done`` low, until ``clk`` has risen and fallen. ``convert`` will fail if ``done`` or the comparator clock rises before then.
     - Not built yet: ``hearthlay:review:no_start_before_clk``
   * - C3
     - Comparator noise taken at one common mode. Monotonic switching raises the common mode from vdd/2 at the first decision to nearly vdd at the eighth, where the input pair leaves saturation sooner, and the latch's own noise is left out.
     - Misses a row in use
     - The ``noise`` bench runs at the first decision's common mode (vdd/2) and at the last one's (0.971 vdd) and prints the larger as ``vn_rms_mv``. In the extracted comparator the first decision was the larger at every corner (0.431 mV against 0.374 mV at slow_hot). The latch's noise is not included. The bench prints stage one's gain at the end of integration (1.7 to 2.6), so the latch's noise is divided down by little and can be the larger part. That half of the case stays open.
     - ``signoff run`` rows ``comparator_noise`` and ``comparator_noise_mc``; open: ``hearthlay:noise:latch``
   * - C4
     - The cost table's rows add up to 70 + 12 + 14 + 14 + 25 = 135 CPU-minutes, which is 67.5 minutes on 2 cores even with perfect sharing, over the 60 minutes of CI.
     - Blocks sign-off
     - ``convert`` will merge its second and third conversions. With ``clk`` held low it reads ``t_conv_ns``, the steady code and the supply current over the first 200 ns, which brings the total to about 111 CPU-minutes.
     - Not built yet: ``hearthlay:review:convert_two_conversions``, ``hearthlay:study:cost``
   * - S1
     - With a 2.4 um latch tail the latch left reset 54 ps to 115 ps after ``clk`` rose, before stage one had any gain (0.57 at slow_hot and vdd/2), so the latch's noise and offset were hardly divided down at all.
     - Misses a row in use
     - The latch tail was narrowed to 0.6 um. Stage one's gain at the latch's release is then 3.8 to 6.2 over the three corners, the cold crossing and both common modes, at the cost of slower decisions, which stay far inside the budget (3.6 ns summed over eight decisions at slow_hot).
     - ``make studies`` (``benches/studies/latch_release.py``, schematic); ``stage_one_gain_first`` and ``stage_one_gain_last`` of the ``noise`` bench
   * - S2
     - The tail search of the sizing method assumes that a wider tail decides faster. In this double-tail comparator a wider tail also discharges stage one sooner and hands the latch a smaller split, so a wider tail need not decide faster. The smallest drawable tail (0.6 um by 0.5 um) meets 60 ns with 3.6 ns, and the ``tail_quarter`` fault cannot be drawn or caught as planned.
     - Costs rework
     - The tail keeps the smallest width, which also gives stage one the longest integration. The conversion-time row needs another planted fault.
     - ``make sizing`` (``doc/sizing.rst``); open: ``hearthlay:fault:tail_quarter``
   * - S3
     - For a small input both comparator outputs rise together toward vdd/2 before the latch resolves, so a valid detection that fires on either output passing its threshold can see a decision before there is one.
     - Misses a row in use
     - None yet. The valid detection of ``sar8_logic`` must respond to the outputs' difference, not to a common rise.
     - Open: ``hearthlay:logic:valid_detect``
