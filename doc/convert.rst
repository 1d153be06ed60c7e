Conversion bench
================

The ``convert`` bench measures the specification's rows ``conv_time``, ``supply_current``, ``wake_time`` and ``wake_code``, and their ``_mc`` rows, on the extracted ``sar8_adc``. It wakes the converter from power-down and makes two conversions of one input. The first gives the wake figures, and the second gives the conversion time, the steady code and the supply current. The ngspice deck ``benches/convert.sp`` runs once for each corner and mismatch sample and writes its waveforms with ``wrdata``, and the post script ``python3 -m benches.convert`` (``benches/convert.py``) measures them. Its entry in ``signoff/sar8.toml``:

.. code-block:: toml

   [[bench]]
   name = "convert"
   deck = "benches/convert.sp"
   post = "python3 -m benches.convert"
   cell = "sar8_adc"

Stimulus
--------

The run starts from an operating point with ``pd`` high, ``clk`` low and the inputs at negative full scale, ``vinp`` at vdd (1 - g) / 2 and ``vinn`` at vdd (1 + g) / 2 with the switching list's gain g = 0.95, as in the settling study (Sampling switches and core, Settling from opposite full scale). At 2 ns ``pd`` falls and the inputs step to the slowest input of sizing run ``sizing-ce1846de8f``, 177.7148 mV differential about vdd/2. The same input is applied at every corner and in every sample. ``clk`` rises 60 ns after ``pd`` falls, at the early end of the window of 20 to 60 ns in which ``pd`` must fall before the rising edge of ``clk``, which gives the longest wake. The top plates start from the sample of negative full scale: an initial condition holds them at the two inputs' levels for the operating point, as if the last sample before power-down had been that one. Without it the operating point leaves the open plates wherever leakage puts them, at slow_hot ``topp`` at 0.730 V and ``topn`` at 1.055 V, about a third of full scale, and the wake sample would settle a smaller step. Every edge takes 100 ps and every level follows the corner's vdd.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 0
     - asleep at the operating point, inputs and plates at negative full scale
   * - 2
     - ``pd`` falls and the inputs step to the slowest input
   * - 62 to 112
     - wake sample (``clk`` high)
   * - 112
     - ``clk`` falls, first conversion
   * - 262 to 312
     - second sample, and the start of the measured period
   * - 312
     - ``clk`` falls, second conversion; ``clk`` stays low until the run ends
   * - 462.5
     - the run ends if ``done`` is high, and otherwise when ``done`` rises or at 612.5 ns

The sources are the supply, ``pd``, ``clk`` and the two inputs, the outputs drive no load, and no other element is in the deck. ngspice stops the transient at the first step after 462.5 ns at which ``done`` lies above 0.7 V, which is above vdd/2 at every corner. A second conversion longer than 150 ns therefore still gives its own time, up to 300 ns, at the cost of a longer run.

The top plates and the comparator's clock are probed as the ADC's schematic names them, ``v(xadc.xcore.topp)``, ``v(xadc.xcore.topn)`` and ``v(xadc.ck)``, and ``signoff`` renames them to the extracted nets (``xadc.xcore_topp``). The deck stores them under the names ``topp``, ``topn`` and ``ck`` so that the table's columns do not depend on the netlist.

Figures
-------

Every time is taken where a signal crosses vdd/2, interpolated between the simulator's steps. A code is read from ``d7`` to ``d0`` halfway between the rise of ``done`` and the next sample or the end of the run. The LSB is vdd g / 128 with the list's gain, as in the settling study.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured
   * - ``t_conv_ns``
     - the fall of ``clk`` at 312 ns to the rise of ``done``
   * - ``idd_avg_ua``
     - the current from ``vdd``, averaged over the 200 ns from the rise of ``clk`` at 262 ns
   * - ``t_wake_ns``
     - the fall of ``pd`` to the rise of ``done`` of the first conversion whose code lies within 1 LSB of the steady code
   * - ``wake_code_error_lsb``
     - the first code's distance from the steady code
   * - ``steady_code``, ``first_code``
     - the codes of the second and the first conversion
   * - ``topp_error_lsb``, ``topn_error_lsb``
     - each top plate less its own input as ``clk`` falls at 112 ns

The wake figures are left out, so that their rows fail, if either top plate lies more than LSB/2 from its own input as the wake sample ends, or if ``ck`` or ``done`` rises through vdd/2 before ``clk`` has risen and fallen once after ``pd`` falls. Each figure is measured on its own, so a conversion that is cut short leaves the others printed. If the first conversion raises no ``done`` before the next sample, ``wake_code_error_lsb`` is left out and ``t_wake_ns`` comes from the second conversion. If the second raises no ``done`` before the run ends, ``t_conv_ns``, the steady code and both wake figures are left out, and ``idd_avg_ua`` is still printed. For each figure that it leaves out, the post script prints a line that gives the value and the rule it broke.

The post script exits with an error, printing no figure, if ``convert.txt`` is missing or empty, if it holds other columns or a row that is not finite numbers, if its time does not rise, if ``SIGNOFF_VDD`` is not a positive number, or if the stimulus is not the deck's: ``pd`` falling other than once from high, fewer than two ``clk`` pulses after it, ``clk`` rising again after the second sample, or a run that ends before the measured period. The deck holds no measure of its own, so nothing in ngspice can fail short of a simulation error, and the bench needs no ``may_fail``. No figure is near a unit's prefix or negative, so it needs no ``as_printed`` either.

Time step
---------

The comparator's decisions of small residues move with the simulator's step. With steps of up to 1 ns the conversion at typical read code 156 in 38.5 ns, and with 500 ps it read 145, where a run at 20 ps reads 149 in 66.5 ns. The deck uses the trapezoidal rule with steps of at most 150 ps, which gives the codes of the 20 ps runs at the three corners. The table compares the two on the stitched netlist of Routing below. The 20 ps rows are the deck with only its step changed, run outside ``signoff`` with the model header and netlist that ``signoff`` writes, and the 150 ps rows are ``signoff sim``'s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (ps)
     - ``t_conv_ns``
     - ``idd_avg_ua``
     - ``t_wake_ns``
     - Code
   * - typical
     - 20
     - 66.550
     - 62.903
     - 177.086
     - 149
   * - typical
     - 150
     - 68.476
     - 63.916
     - 178.711
     - 149
   * - slow_hot
     - 20
     - 110.027
     - 56.730
     - 220.823
     - 151
   * - slow_hot
     - 150
     - 111.277
     - 56.972
     - 222.202
     - 151
   * - fast_cold
     - 20
     - 42.735
     - 71.276
     - 153.051
     - 147
   * - fast_cold
     - 150
     - 43.670
     - 73.182
     - 153.759
     - 147

At 150 ps every figure lies above the 20 ps one, by at most 1.9 ns (2.9%) in ``t_conv_ns``, 1.9 uA (2.7%) in ``idd_avg_ua`` and 1.6 ns in ``t_wake_ns``, so the bench errs toward failing. The 20 ps runs took 359 to 426 CPU-s of ngspice, against 72 to 76 CPU-s at 150 ps on this netlist.

Other settings were tried at typical before the plates were given their initial condition, which moves the figures at 150 ps by at most 0.42 ns and 0.1 uA. Steps of at most 100 and 200 ps gave errors of the same size as 150 ps, at 90 and 60 CPU-s a run. The Gear rule at 100 ps came within 0.5 ns and 0.7 uA of the 20 ps run, at 131 CPU-s over a longer run. Steps of up to 1 ns left the first conversion's last decision unresolved under the Gear rule with ``trtol=1``, and read code 150 under the trapezoidal rule with ``chgtol=1e-16``. With ``klu`` ngspice found no operating point.

The deck sets ``gmin`` to 1e-11 S, ten times ngspice's default. With the default, typical sample 16 of a ``signoff run`` stopped at 118.03 ns, in the first conversion, with a timestep too small at ``xlogic_xhold_gatep4_net1``, the node between the two series NMOS devices of one of the loop's hold gates, which floats while both are off. The same deck with ``gmin`` at 1e-11 runs through, as it does with ``rshunt`` at 1e15 Ohm, and both give that sample the same figures (71.789 ns, 66.799 uA, 181.565 ns, code 149). At typical without mismatch the figures are those of the default to the last digit printed. Four switch junctions on a held plate at the full supply leak 48 pA through 1e-11 S each way at most, which moves a 315 fF plate by 0.005 LSB over 300 ns. With six other runs beside it, the typical run took 91.9 CPU-s with ``gmin`` at 1e-11 and 96.2 CPU-s with the default. The Gear rule (``maxord=2``) and a damped trapezoidal rule (``xmu=0.4``) at 150 ps also ran the sample through, in 111.5 and 97.2 CPU-s with two other runs beside each, and ``xmu=0.45`` stopped the typical run at 154 ns.

Results
-------

The figures are from the ``signoff run`` of commit cc36de0 in ``.ci/run``, on the drawn ``sar8_adc`` extracted by ``signoff``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``t_conv_ns``
     - ``idd_avg_ua``
     - ``t_wake_ns``
     - ``wake_code_error_lsb``
     - Code
     - ``topp_error_lsb``
     - ``topn_error_lsb``
   * - typical
     - 71.275
     - 66.384
     - 181.948
     - 0
     - 149
     - -0.1068
     - -0.0094
   * - slow_hot
     - 116.483
     - 59.198
     - 227.144
     - 0
     - 151
     - -0.1478
     - -0.0218
   * - fast_cold
     - 45.383
     - 76.578
     - 155.927
     - 0
     - 147
     - -0.0772
     - -0.0036
   * - 40 typical samples
     - 70.340 to 72.138 (sample 23)
     - 65.952 to 66.806 (sample 36)
     - 181.006 to 182.807 (sample 23)
     - 0
     - 146 to 153
     - -0.1123 to -0.1041
     - -0.0127 to -0.0085

``conv_time``, ``wake_time`` and ``wake_code`` are met at the three corners and in every sample, with the conversion 33.5 ns under its 150 ns at slow_hot and the wake 72.9 ns under its 300 ns. ``supply_current`` is missed at typical, at fast_cold and in every sample against 60 uA. The comparator's own 31.4 uA and the loop's 27 uA at typical are the misses already listed for those blocks (Comparator sizing, Clock load, and Loop logic, Timing). The first code equals the steady code everywhere, and ``ck`` and ``done`` stay low until the wake sample ends. The steady codes follow the full scale, which grows with vdd.

Routing
-------

The table compares the drawn ADC with a stitched netlist. Its figures are from ``signoff sim`` with the bench entered in a copy of ``signoff/sar8.toml`` outside the repository, at each corner without mismatch, on commit 45cf5be with this bench's files added. The drawn ADC is that commit's ``sar8_adc``, extracted by ``signoff``. The stitched netlist holds the extracted ``sar8_core`` and ``sar8_logic`` of ``signoff extract`` on the same commit in a hand-written ``sar8_adc`` subcircuit with the ADC's ports and nets, without the ADC's routing. It was entered as the ADC's schematic in the copy, so ``signoff`` simulated it as it stands.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - ``t_conv_ns``
     - ``idd_avg_ua``
     - ``t_wake_ns``
     - ``wake_code_error_lsb``
     - Code
     - ``topp_error_lsb``
     - ``topn_error_lsb``
   * - typical
     - drawn
     - 71.275
     - 66.384
     - 181.948
     - 0
     - 149
     - -0.1068
     - -0.0094
   * - typical
     - stitched
     - 68.476
     - 63.916
     - 178.711
     - 0
     - 149
     - -0.0300
     - -0.0110
   * - slow_hot
     - drawn
     - 116.483
     - 59.198
     - 227.144
     - 0
     - 151
     - -0.1478
     - -0.0218
   * - slow_hot
     - stitched
     - 111.277
     - 56.972
     - 222.202
     - 0
     - 151
     - -0.0524
     - -0.0198
   * - fast_cold
     - drawn
     - 45.383
     - 76.578
     - 155.927
     - 0
     - 147
     - -0.0772
     - -0.0036
   * - fast_cold
     - stitched
     - 43.670
     - 73.182
     - 153.759
     - 0
     - 147
     - -0.0103
     - 0.0007

The ADC's routing slows the conversion by 1.7 to 5.2 ns against the stitched netlist, as the heavier load on the comparator's outputs leads one to expect (Design review, S39), and adds 2.2 to 3.4 uA. The p plate's larger error on the drawn ADC comes from ``clk`` and ``pd``, which pass under the p side's riser (Top level, Top plates), and it stays within a third of the LSB/2 allowed.

Steady code
-----------

``make studies`` compares the steady code of the typical run with the code that the ``loop`` bench's model gives for the same input, from the weights and switching points that ``loop`` measured on the extracted core in the same ``signoff run`` (``benches/studies/steady_code.py``, ``build/studies/steady_code.txt``). The model converts the slowest input, 177.7148 mV, without noise. On the run of commit cc36de0 both codes are 149, where the check allows 1 LSB. The model does not see the ADC's routing, which the bench's netlist holds.

Quarter tail
------------

The ``tail_quarter`` fault cuts the comparator's tail to one of its four fingers, and its entry requires ``conv_time`` to fail at slow_hot. The fault is not caught. In the ``signoff run`` of commit cc36de0 the bench gives these figures under the fault (``python3 -m benches.convert`` on the fault's runs, of which ``signoff`` prints only ``conv_time``):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``t_conv_ns``, fault
     - ``t_conv_ns``, design
     - ``idd_avg_ua``, fault
     - ``idd_avg_ua``, design
   * - typical
     - 73.534
     - 71.275
     - 61.316
     - 66.384
   * - slow_hot
     - 121.832
     - 116.483
     - 55.755
     - 59.198
   * - fast_cold
     - 46.254
     - 45.383
     - 69.933
     - 76.578

The comparator's quarter-tail study predicted 89.298 ns at slow_hot, 1.34 times slower decisions and 60.7 ns of margin (Comparator sizing, Quarter tail). The bench gives 121.832 ns and 28.2 ns of margin. Most of the 32.5 ns by which it exceeds the study is the loop. The study adds the shortest loop of cell delays, 9.9 ns, and the loop as drawn takes 40.4 ns of Tf and Tr over the eight bits into the comparator's clock load (Loop logic, Timing). The fault itself costs 5.35 ns, not the study's 20 ns. The waveforms of the two slow_hot runs show why. ``make studies`` measures ``ck`` through vdd/2 in the second conversion of each (``benches/studies/clock_phases.py``, ``build/studies/tail_quarter_clock.txt``). The figures are from the runs of the ``signoff run`` of commit 4a166c7, whose figures under the fault are those of commit cc36de0 above to the last digit:

.. list-table::
   :header-rows: 1

   * - Figure at slow_hot
     - Design
     - Fault
   * - ``ck`` high, summed over the eight decisions
     - 80.20 ns
     - 93.90 ns
   * - ``ck`` low, summed between decisions
     - 35.85 ns
     - 27.51 ns
   * - ``ck`` rise, 10 to 90%
     - 0.897 ns
     - 0.461 ns

The decisions take 1.17 times as long, not 1.34, and the time between them falls by 8.34 ns. The tail's gate is most of the clock's load (Comparator sizing, Clock load), so with one finger the loop's buffer raises ``ck`` in half the time, and the time between decisions, which that buffer and the comparator's reset set, is shorter. The design is not weakened to catch the fault, which stays open in ``signoff/pending``. Under the fault the supply current falls by 5.07 uA at typical, against the 6.60 uA that three of the four fingers' gates draw at typical (three quarters of 8.80 uA).

Cost
----

A run takes about 69 CPU-s over the typical run and its 40 samples, and 59.99 to 73.59 CPU-s alone at the three corners, against the 80 CPU-s budgeted for it. The bench's 46 runs with those of ``tail_quarter`` take about 53 CPU-minutes against 61 (Cost). Before ``gmin`` was set, ngspice alone took 65.4 CPU-s at typical on the drawn ADC and 71.8 CPU-s on the stitched netlist. The stop after the measured period matters here: with steps of at most 100 ps a typical run took 89.8 CPU-s with it and 107.0 CPU-s to a fixed 562.5 ns.

Tests
-----

``tests/test_convert.py`` runs the post script on a short fixture, ``tests/cases/convert_wake.txt``, whose edges and currents are straight lines, and on copies of it with one thing changed. On the fixture ``t_conv_ns`` is 68.05 ns (312.05 to 380.1 ns), ``idd_avg_ua`` is 52.075 uA (30 uA, with 100 uA more for 10.1 ns and 50 uA more for 68.1 ns in the measured period, and a pulse before it that must not count) and ``t_wake_ns`` is 188.05 ns. The tests also hold a top plate just outside and just inside LSB/2 on either side, a rise of ``ck`` or ``done`` before the wake sample ends, a wrong first code, a first code within 1 LSB, a conversion cut short, a missing, garbled or short table, and the deck's own timing and columns.
