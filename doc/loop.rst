Loop bench
==========

The ``loop`` bench measures the specification's rows ``sndr``, ``dnl`` and ``inl`` and their ``_mc`` rows. It runs once for each corner and mismatch sample on the extracted ``sar8_core``, with the run's model header, and takes from that netlist each switched group's top-plate step, the comparator's switching point at each decision's common mode, and the comparator's noise inside the core. It then runs the switching scheme's SAR algorithm in numpy. The sampling switches' tracking is not modelled, so ``sndr_db`` leaves out the plain gate's own distortion near Nyquist. It is ``python3 -m benches.loop`` (``benches/loop.py``), entered in ``signoff/sar8.toml`` as a command bench on ``sar8_core``.

Method
------

Weights
~~~~~~~

``benches/loop_weights.py`` samples vdd/2 onto both plates with the comparator held in reset (``ck`` low) and every group in its sampling state, lets ``clk`` fall, and then moves each group in turn out of its sampling state the way a conversion moves it and back, 10 ns each way, reading the plate before, after and on return. A group's weight is its step over vdd, so that corner and mismatch act on it through the drivers, the MIMs and the parasitics of the netlist. A linear analysis cannot give it: an inverter at its rail has no gain in ``.ac``, and released plates float in ``.op`` (Design review, R17). The fixed unit never switches, so no step shows it; it is counted as the side's mean switched unit. A side's gain is its switched weights and the fixed unit's share summed, and the full scale is vdd times the two sides' gains added. A step that does not come back within LSB/8, or a plate that moves against its bottom plate, fails the bench.

Offsets
~~~~~~~

``benches/loop_offsets.py`` finds the comparator's switching point at each distinct common mode of the scheme's decisions, inside the core. Each trial samples the inputs at the common mode plus and minus half the trial's difference, opens the switches, raises ``ck`` 1.2 ns after ``clk`` began to fall and reads which output won, so the plates float and the kickback acts on them as in a conversion. One ngspice session bisects over 8 LSB either side on a grid of LSB/32 and starts each later common mode from the interval of the one before. The loop interpolates each decision's offset to the common mode that the decision actually sees. The split scheme has two distinct common modes (vdd/2 for the first seven decisions, 4.45 mV above for the eighth), the plain one eight.

Noise inside the core
~~~~~~~~~~~~~~~~~~~~~

``benches/loop_noise.py`` applies the ``noise`` bench's method (Comparator, Noise) to the comparator inside the core, at the first and the last decision's common mode, each about the switching point that the offsets gave there. The decision transients run as in the offsets' trials, from sampled and released plates, 1 mV above and below the switching point, in steps of at most 20 ps; at typical 2 ps gave the same totals within 0.1% at 3.5 times the cost. For stage one's ``.noise`` run ``ck`` is held high, ``clk`` low, ``dip`` and ``din`` through 1 MH inductors at their mid-integration voltages as in the ``noise`` bench, and each plate through a 1 GH inductor at its own level at that moment, so that the plates float in the noise band as they do in a decision. The noise input is a current between the plates, and an ``.ac`` run of the same circuit gives the drains' split per volt between the plates; the drains' noise over that split is stage one's density referred to the plates. The noise of the DAC's drivers reaches the plates through the MIMs and is counted with the comparator's. The latch's share is the ``noise`` bench's, with the plates held as above. The larger of the two totals is the comparator's noise in the loop.

The loop
~~~~~~~~

``benches/loop_model.py`` converts in numpy. Each decision compares the two plates' difference, plus the comparator's noise drawn anew at that decision, with the offset at the decision's actual common mode, and then moves the groups of the scheme's list by their measured weights times vdd: the winner's vdd halves down and the other side's vss halves up, as the logic drives them. The sampled plates carry kT/C noise drawn once a sample, from the smaller plate's capacitance (its MIMs at typical, its parasitic and the 6.65 fF of devices on it, the DAC check's figures of the same netlist) at the run's temperature. The noise comes from a fixed seed.

SNDR is taken from a 1024-point coherent FFT of a sine at bin 511 and -1 dBFS of the measured full scale, every bin but DC and the signal counted as noise and distortion. DNL and INL come from the noise-free transition levels, found by bisection of the input to 1e-9 LSB, with an endpoint fit; the bench prints the largest magnitudes with their codes, and a code no wider than two bisection steps counts as missing. The offsets' spread is the largest change of a decision's switching point from the first decision's, in the loop's LSB.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``sndr_db``
     - SNDR of the -1 dBFS sine at bin 511 of 1024
   * - ``dnl_lsb``, ``dnl_code``
     - largest DNL magnitude and its code
   * - ``inl_lsb``, ``inl_code``
     - largest INL magnitude, endpoint fit, and the code of its transition
   * - ``missing_codes``
     - codes no wider than the transitions' resolution
   * - ``full_scale_v``, ``lsb_mv``
     - differential range from the measured gains, and its 256th part
   * - ``offset_spread_lsb``, ``offset_spread_decision``
     - spread of the eight switching points, in the loop's LSB, and the decision farthest from the first
   * - ``comparator_noise_mv``, ``plate_noise_mv``
     - the comparator's noise in the loop and each plate's kT/C
   * - ``weight_*``, ``step_*_mv``, ``gain_p``, ``gain_n``, ``fixed_share_*``, ``plate_*_v``
     - the weights' run
   * - ``offset_1_mv`` to ``offset_8_mv``
     - the switching point at each decision's nominal common mode
   * - ``core_vn_*``, ``core_t_int_*``, ``core_t_2_*``, ``core_stage_one_gain_*``
     - the noise method's figures inside the core, as the ``noise`` bench names them
   * - ``weights_cpu_s``, ``offsets_cpu_s``, ``noise_cpu_s``, ``loop_cpu_s``
     - ngspice's CPU time of each part and of the three

The bench fails, printing no figure, if a result is missing or garbled, if the netlist is not ``sar8_core`` with the scheme's ports, if a step or a switching point breaks its rule above, if ``SIGNOFF_TEMP`` is missing, or if the noise and ``.ac`` sweeps do not overlap.

Results
-------

The figures are those of ``signoff run signoff/sar8.toml`` in ``.ci/run`` on a clean clone of commit 5c36af2, with the split scheme.

.. list-table::
   :header-rows: 1

   * - corner
     - ``sndr_db``
     - ``dnl_lsb`` (code)
     - ``inl_lsb`` (code)
     - full scale (V)
     - LSB (mV)
     - comparator noise (mV)
     - plate kT/C (mV)
   * - typical, 1.2 V
     - 48.658
     - 0.0426 (128)
     - 0.0761 (219)
     - 2.1542
     - 8.4147
     - 0.2870
     - 0.1083
   * - slow_hot, 1.08 V
     - 48.555
     - 0.0397 (31)
     - 0.0657 (37)
     - 1.9536
     - 7.6311
     - 0.4505
     - 0.1248
   * - fast_cold, 1.32 V
     - 48.665
     - 0.0483 (128)
     - 0.0835 (219)
     - 2.3489
     - 9.1753
     - 0.2620
     - 0.0955

Over the 40 typical samples SNDR lies between 48.296 dB (sample 15) and 48.956 dB, the largest DNL is 0.2253 LSB (sample 6) and the largest INL 0.1894 LSB (sample 19). No code is missing at any corner or in any sample. Every row is met: ``sndr`` and ``sndr_mc`` at least 45 dB, ``dnl``, ``dnl_mc``, ``inl`` and ``inl_mc`` at most 0.5 LSB.

The array's gain from the weights is 0.8976 at typical, 0.9045 at slow_hot and 0.8897 at fast_cold, both sides alike within 0.0001, against 0.893 from the extracted capacitances at typical (Sampling switches and core, Extracted top plates and weights). A quantiser with exact weights and no noise gives 48.751 dB at -1 dBFS on this sine (``tests/test_loop_model.py``), so the noise and the weights' errors cost about 0.1 dB at typical. The comparator's noise inside the core reaches 0.3637 mV over the samples (sample 34) and the spread of the switching points 0.0348 LSB (sample 29). Under the split scheme seven decisions share one common mode, so the spread is the eighth decision's 4.45 mV of common mode against the first's.

The switching points themselves lie between -26.22 mV (sample 33) and +24.76 mV (sample 34), with a standard deviation of 11.0 mV, up to 3.1 LSB. They shift the transfer curve and cost neither DNL nor SNDR: a -1 dBFS sine leaves about 14 LSB of the range at each end.

Noise inside the core against the comparator alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run's ``noise`` bench on the extracted comparator alone, at the first decision's common mode:

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - total (mV)
     - stage one (mV)
     - latch (mV)
     - T_int (ps)
     - T_2 (ps)
     - A_1
   * - typical
     - inside the core
     - 0.2870
     - 0.1335
     - 0.2541
     - 4501.33
     - 213.61
     - 5.593
   * - typical
     - alone
     - 0.2867
     - 0.1452
     - 0.2472
     - 4471.67
     - 214.49
     - 5.848
   * - slow_hot
     - inside the core
     - 0.4505
     - 0.2218
     - 0.3920
     - 7797.61
     - 334.47
     - 3.971
   * - slow_hot
     - alone
     - 0.4238
     - 0.1776
     - 0.3848
     - 7759.29
     - 335.35
     - 4.113
   * - fast_cold
     - inside the core
     - 0.2616
     - 0.1241
     - 0.2304
     - 2744.24
     - 162.25
     - 5.752
   * - fast_cold
     - alone
     - 0.2586
     - 0.1357
     - 0.2201
     - 2723.99
     - 163.24
     - 6.074

Inside the core T_int is 0.5% to 0.7% longer and stage one's gain at the release 3.5% to 5.3% lower, which raises the latch's share. Stage one's own share is 8% to 9% lower at typical and fast_cold: the drains' split per volt between the plates is the same as per volt at the inputs alone within 0.3% (35.1 against 35.2 at low frequency at typical), and the input devices' noise at the drains is 11% lower with a 353 fF plate on their gates than with an ideal source, which the method does not separate further. At slow_hot stage one's share is 25% higher. There the four PMOS devices of the open sampling switches are the largest contributors to the drains' noise at the plates, ahead of the input pair, because their leakage noise falls on a floating plate and rises toward low frequency. The ``.noise`` run integrates it from DC, its density held flat below 1 kHz, while a plate gathers it only between the end of sampling and the decision, at most 150 ns (Design review, S37). The total is still not an upper bound on a decision's noise, because it leaves out the noise outside the two held windows (Comparator, Noise, Method). The totals agree within 1.2% at typical and fast_cold and differ by 6.3% at slow_hot.

Checks against a second method
------------------------------

Each figure that ``signoff`` takes as printed is compared once with a hand calculation or a second simulation, in ``make test``:

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - test
   * - weights, gain and full scale
     - the extracted capacitance ratio of the DAC check, at typical, within the devices' 1.88% share of the plate
     - ``tests/test_loop_weights.py``
   * - switching points
     - the ``offset`` bench on the extracted comparator alone, at typical, within 4.6 uV
     - ``tests/test_loop_offsets.py``
   * - noise inside the core
     - the ``noise`` bench on the extracted comparator alone, at typical, total within 5%, stage one within 15%
     - ``tests/test_loop_noise.py``
   * - SNDR, DNL and INL
     - 6.02 N + 1.76 dB less 1 dB for exact weights, DNL and INL below 0.01 LSB; one MSB unit deleted (0.504 LSB at code 127 under plain switching, a missing code 127 under the split scheme)
     - ``tests/test_loop_model.py``, ``tests/test_loop.py``
   * - offsets' spread
     - a 0.3 LSB step between the first and second decision, either sign
     - ``tests/test_loop.py``, ``tests/test_loop_model.py``
   * - plate kT/C
     - kT/C of 353 fF at 300.15 K, 108.35 uV
     - ``tests/test_loop.py``

The planted fault ``msb_unit_deleted_dnl`` removes the MIM and Vmim of one unit of the p side's MSB vss half in the DAC's generator and builds the core again. The split scheme then leaves code 127 without width in the hand calculation, and ``spec:dnl_mc`` fails in every sample of the same run, from 0.7548 to 1 LSB, the extracted unit's wiring keeping part of its weight in some samples.

Cost
----

``loop_cpu_s`` is ngspice's CPU time of the three parts of a run. In the run above it was 10.69 s at typical (weights 3.31 s, offsets 2.74 s, noise 4.63 s), 14.71 s at slow_hot and 12.79 s at fast_cold, and 9.75 s to 15.13 s over the samples, 510 s for the 43 runs. The bench's Python adds about 1 s a run. The run shared 8 cores with two other jobs. One typical run with the same header and the extracted core of ``make check-core`` took 10.93 s of ngspice and 11.83 s in all (``/usr/bin/time`` on ``python3 -m benches.loop``, beside another ``signoff run``).

The ``noise`` bench on the comparator alone took 35 CPU-s a run before this landing, 43 runs in 25 CPU-minutes, because each of its decision transients ran the whole 30 ns window at a 2 ps step and each sample repeated the static case. It now stops each transient once one output has passed 0.9 vdd and the other is below 0.1 vdd, takes steps of at most 10 ps (the figures at typical moved by less than 0.05%), runs both transients of a decision in one session and runs the static case once, at typical without mismatch. One run at typical then took 4.80 CPU-s in all (``/usr/bin/time`` on ``python3 -m benches.noise`` with a sample's seed set, beside the same ``signoff run``). The ``offset`` bench stops its trials the same way and took 2.61 CPU-s at typical against 8.15 CPU-s before, run one after the other, with the same switching points.

With about 12 s for ``loop`` and 5 s for ``noise`` a run, the two take 12.2 CPU-minutes for their 43 runs each, within the 14 CPU-minutes of their budget. With ``offset``'s 3 s the three take 14.3 CPU-minutes against the plan's 14 for ``loop``, ``noise`` and ``offset`` together (Cost), and ``loop`` alone is over its 10 s a run by about 2 s. The fault ``msb_unit_deleted_dnl`` runs ``loop`` 40 times more, about 8 CPU-minutes, which the plan's budget for the other faults does not hold (Cost).
