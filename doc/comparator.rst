Comparator
==========

``sar8_comparator`` is a two-stage dynamic comparator (double tail). While ``clk`` is low, stage one's drains (``dip``, ``din``) are held at vdd and stage two's outputs at vss. When ``clk`` rises, the NMOS input pair discharges the drains through the clocked tail at a rate set by the input difference, and the latch, powered through ``clkb``, is released as the drains fall and resolves the split. The sizes are in ``sar8/sizes.toml``; the tail and the reset switches come from the sizing method (Comparator sizing).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal
   * - ``clk``
     - input
     - high to decide, low to reset
   * - ``inp``, ``inn``
     - input
     - the two top plates of the DAC
   * - ``outp``, ``outn``
     - output
     - low in reset; ``outp`` goes high when ``inp`` lies above ``inn`` by more than the switching point

Switching scheme
----------------

The DAC's switching scheme is one list, ``sar8/switching.toml``, read by ``sar8.switching``. The sizing's common modes, the ``noise`` and ``offset`` benches, and later the DAC and the logic all take it from there. Each side has 128 units: the switched bits and one fixed unit, which samples at vss and never switches. For each bit, the list gives its weight and how many of its units sample with the bottom plate at vss and how many at vdd. Bit n switches after decision n. Then the lower side's vss units switch to vdd and the higher side's vdd units switch to vss, so the difference shrinks by the bit's whole weight and every bottom plate switches once, in one direction. The top-plate common mode moves by

    array_gain * vdd * (vss units - vdd units) / 256

at each switching, where ``array_gain`` (0.95) is the array's share of the top-plate capacitance. The inputs are sampled at a common mode of vdd/2. A list whose halves do not add up to the bit's weight, or whose bits and fixed unit do not fill 128 units, is refused.

.. list-table::
   :header-rows: 1

   * - bit
     - weight
     - split: vss units
     - split: vdd units
     - plain: vss units
   * - 1
     - 64
     - 32
     - 32
     - 64
   * - 2
     - 32
     - 16
     - 16
     - 32
   * - 3
     - 16
     - 8
     - 8
     - 16
   * - 4
     - 8
     - 4
     - 4
     - 8
   * - 5
     - 4
     - 2
     - 2
     - 4
   * - 6
     - 2
     - 1
     - 1
     - 2
   * - 7
     - 1
     - 1
     - 0
     - 1

Under plain monotonic switching the common mode rises from vdd/2 toward vdd. Under the split scheme it stays at vdd/2 until the single unit of bit 7, which cannot be split, lifts it by 0.95 vdd/256 before the eighth decision. At 1.2 V:

.. list-table::
   :header-rows: 1

   * - decision
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - split (V)
     - 0.6
     - 0.6
     - 0.6
     - 0.6
     - 0.6
     - 0.6
     - 0.6
     - 0.60445
   * - plain (V)
     - 0.6
     - 0.885
     - 1.0275
     - 1.09875
     - 1.13438
     - 1.15219
     - 1.16109
     - 1.16555

The split scheme is chosen (``chosen = "split"``). The comparison that chose it is in the next section.

Offset across the common mode
-----------------------------

The comparator's switching point at decision k, o_k, is the input difference at which its decision changes sides at that decision's common mode. A constant o_k shifts every code alike, but a difference between decisions is a nonlinearity: the transition from code 127 to 128 is decided at the first decision and the one from 128 to 129 at the eighth, so code 128 is wider by o_1 - o_8. The ``offset`` bench prints each o_k and ``offset_spread_lsb``, the largest of |o_k - o_1| in LSB of the corner's supply (2 vdd / 256). The project's row ``comparator_offset_spread`` in ``signoff/sar8.toml`` holds it to at most 0.25 LSB at the three corners and in 40 samples. That leaves the other 0.25 LSB of the DNL limit to the capacitors.

Method
~~~~~~

The bench runs on the extracted ``sar8_comparator`` with 8 fF on each output, in one ngspice run for each corner and sample. At each distinct common mode it bisects the input difference from -vdd/2 to +vdd/2 in 15 steps. Each step is one transient from the operating point with ``clk`` low: ``clk`` rises after 0.2 ns in 20 ps, and the decision is read 30 ns later as the sign of outp - outn. Neither output has decided if the difference is within vdd/2, and such a step is taken as the switching point itself. The steps are counted in whole grid intervals of vdd/32768, 0.0366 mV at 1.2 V, so that ngspice prints them exactly. The transients take a variable step of at most 100 ps. The bench fails if either end of the span fails to decide, if both ends decide the same way, or if a result is missing or garbled.

The variable step moves a switching point by a few grid intervals, so the stated resolution is LSB/32 (0.293 mV at 1.2 V). The study ``benches/studies/offset_check.py`` (``make studies``) checks this once against a bisection over the same span and grid in which each step is a separate ngspice run at a fixed 2 ps step. It ran on typical sample 16 of ``signoff run``, which has the largest switching point of the 40 samples and shares the largest spread with three others, at the split and the plain common modes:

.. list-table::
   :header-rows: 1

   * - common mode (V)
     - bench (mV)
     - separate runs at 2 ps (mV)
     - difference (mV)
   * - 0.60000
     - 57.4036
     - 57.4036
     - 0.0000
   * - 0.60445
     - 57.5134
     - 57.5134
     - 0.0000
   * - 0.88500
     - 67.5842
     - 67.5476
     - +0.0366
   * - 1.02750
     - 73.3704
     - 73.2605
     - +0.1099
   * - 1.09875
     - 76.6296
     - 76.5198
     - +0.1099
   * - 1.13437
     - 78.5706
     - 78.4241
     - +0.1465
   * - 1.15219
     - 79.6692
     - 79.4861
     - +0.1831
   * - 1.16109
     - 80.2185
     - 80.0720
     - +0.1465
   * - 1.16555
     - 80.5115
     - 80.3650
     - +0.1465

The largest difference is 0.1831 mV, within LSB/32. At the split scheme's common modes the two agree exactly. A run of the bench takes 3.5 to 4.0 CPU-s at the three corners under the split scheme (two distinct common modes) and 14.5 to 15.7 CPU-s under the plain one (eight), measured by ``/usr/bin/time`` on ``python3 -m benches.offset`` in the three corners' folders of that ``signoff run``, six runs side by side on 8 cores.

Results
~~~~~~~

Both schemes were measured on the comparator of sizing run ``sizing-40375872f9``, the split one by ``signoff run signoff/sar8.toml`` and the plain one by ``signoff sim signoff/sar8.toml offset -D scheme=plain``, with the same seeds.

.. list-table::
   :header-rows: 1

   * - scheme
     - typical (LSB)
     - slow_hot (LSB)
     - fast_cold (LSB)
     - worst of 40 typical samples (LSB)
     - o_8 - o_1 over the samples, mean and sigma (mV)
   * - split
     - 0.0078
     - 0.0039
     - 0.0078
     - 0.0117 (samples 9, 16, 28, 40)
     - 0.057, 0.029
   * - plain
     - 0.7344
     - 0.6250
     - 0.7305
     - 2.4648 (sample 16)
     - 7.63, 8.04

Under plain switching the switching point rises steadily with the common mode. At typical without mismatch it goes from 3.534 mV at 0.6 V to 10.419 mV at 1.166 V, and in sample 16 from 57.404 mV to 80.512 mV. The row fails at every corner and in 34 of the 40 samples. Under the split scheme the only change is across the 4.45 mV step before the eighth decision, which moves the point by at most 3 grid intervals, and the row is met everywhere with a margin of more than 20 times. The split scheme is therefore kept, and the DAC is drawn from its list.

The switching point itself is not small. Over the 40 samples o_1 is 6.81 mV on average with a sigma of 24.5 mV, and reaches 57.4 mV (6.1 LSB) in sample 16. It is constant over a conversion, so it does not enter DNL, but it shifts the whole transfer curve, and a -1 dBFS sine leaves about 124 mV of headroom at each end of the input range. Both the input pair's mismatch and the latch's, referred to the input through stage one's gain at the latch's release (2.10 to 3.64 over the samples, ``noise`` bench), enter it, and their shares were not separated here (design review, row S10).
