Comparator sizing
=================

This file and the tail's length and width and the reset1 and reset2 widths in ``sar8/sizes.toml`` are written by ``make sizing`` (``python3 -m sizing``). Every figure below comes from the sizing run ``sizing-ce1846de8f`` at alpha_cmp = 0.4. Each simulation of that run has its own folder under ``build/sizing/runs/``, and a figure that rests on one simulation names its folder.

The comparator is sized by the comparator steps of the systematic sizing method (A Systematic Design Methodology of Asynchronous SAR ADCs, Section III-A2). The input pair and the latch keep their sizes. Every width that the method sets starts at the smallest that the layout generator draws. The reset switches are sized first, because stage two is reset through stage one and both load the decision. The first-stage tail's length is then taken from a ladder and its width from the search, so that the summed decision time at the slowest input approaches the comparator's share of the conversion time. The reset switches are checked again with the new tail, and the rounds go on until the reset widths no longer move.

Every decision and reset figure is of the extracted comparator. For each set of sizes that the searches try, ``sar8.comparator`` draws the layout and ``signoff extract`` extracts it, and the benches simulate that netlist; the run made 16 extractions. The schematic is not simulated.

.. list-table::
   :header-rows: 1

   * - round
     - reset1 (um)
     - reset2 (um)
     - tail length (um)
     - tail width (um)
   * - 1
     - 0.3
     - 0.3
     - 10.0
     - 1.8
   * - 2
     - 0.3
     - 0.3
     - 10.0, kept
     - 1.8, kept

A round sizes the reset switches with the tail of the round before (the starting tail in the first), then searches the tail's length and width. The rounds end when the reset widths do not move, and the tail of the last round is then kept without a search.

The sizes kept: a tail of 4 fingers of 0.45 um, 1.8 um in all, 10.0 um long; reset1 0.3 um and reset2 0.3 um.

Time budget
-----------

The comparator gets alpha_cmp of the conversion time. What it leaves is split evenly between the rest of the loop and the margin, so the margin is never smaller than the loop's own budget.

.. list-table::
   :header-rows: 1

   * - item
     - budget at slow_hot (ns)
   * - conversion
     - 150
   * - sum of Tcmp over 8 decisions at the slowest input
     - 60
   * - sum of Tr + Tf + max(Tdac, Trst) over 8 bits
     - at most 45
   * - margin
     - at least 45

The reset time is the loop's budget for one bit, 5.625 ns, less an estimate of Tr + Tf of 1.7 ns, which is a register's clock to output (0.45 ns) and two gates (0.2 ns each) on each edge at slow_hot. That leaves 3.925 ns for the comparator to reset.

Benches
-------

The benches simulate the extracted comparator with 5.64 fF on each of outp and outn for the logic's valid detection and buffer inputs and their wiring. The inputs are ideal sources at the common mode plus and minus half the difference. Each decision's common mode is that of the split scheme of ``sar8/switching.toml`` (Comparator, Switching scheme). The clock edges take 100 ps, and the clock rises 1 ns after an operating point taken in reset. The models are the kit's corner libraries as ``signoff`` writes them, with one ngspice thread, seed 1, and a 5 ps step.

The decision time Tcmp runs from the rise of clk through vdd/2 to the first crossing of vdd/2 by either output. The run goes on until the outputs lie a quarter of vdd beyond vdd/2 on either side, and gives up 200 ns after the clock edge. A drawn comparator is not balanced at zero input, and it decides slowest where it is. So at each common mode the input at which the decision changes sides is found first, by bisection from 67.5 mV (vdd/16) on either side down to LSB/256, and every difference below is counted from that balance. A common mode at which the two ends decide the same way is refused as a comparator that decides the wrong way.

The curves' x axis is log2 of the input difference, from LSB/16 to the largest residue that the decision can see on the LSB/8 input grid. That is full scale (vdd) for the first decision, and it halves at each later one. The curves are piecewise linear, with initial points at most four octaves apart. Each segment's midpoint is simulated, and a segment whose interpolation misses the simulation by more than 1% is split there, until every midpoint lies within 1%.

The reset bench holds clk high for 40 ns at the eighth decision's common mode (0.544 V at 1.08 V) and a difference of 1 LSB, so that stage one is fully discharged and stage two has decided, and then lets clk fall. A stage has settled at the last moment when one of its nodes lies more than 1 LSB from its target, vdd for dip and din and vss for outp and outn, counted from the fall of clk through vdd/2.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temperature (C)
     - res, cap
   * - slow_hot
     - ss
     - 1.08
     - 125
     - wcs, wcs
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs, wcs

Reset switches
--------------

The stage-one PMOS switches (reset1) and the stage-two NMOS switches (reset2) start at the smallest width that the layout generator draws, and the stage that misses the reset time is widened, stage one first. Each step gives the longer settling time of the two corners. The steps of the last round, with the tail kept:

.. list-table::
   :header-rows: 1

   * - step
     - reset1 (um)
     - reset2 (um)
     - stage one settles (ns)
     - stage two settles (ns)
   * - 1
     - 0.3
     - 0.3
     - 1.728
     - 1.858

The widths kept are 0.3 um for reset1 and 0.3 um for reset2, against a reset time of 3.925 ns. The last step's runs are ``build/sizing/runs/reset-959017280d5e4fc2`` (slow_hot) and ``build/sizing/runs/reset-6c3048e366bb684f`` (ss_cold). Both outputs lie below vdd/2 1.478 ns after the fall at slow_hot and 1.498 ns after the fall at ss_cold.

Tail length
-----------

The tail is drawn as 4 equal fingers, so that a quarter of it is whole fingers. Its length is the shortest rung of the ladder at which the smallest width that the search tries, 1.2 um, misses the budget at one corner or more, so that the width search starts from a miss. The ladder is 0.5, 1.0, 2.0, 4.0, 8.0, 10.0, 12.0, 14.0, 16.0 um. It doubles up to 8 um and takes 2 um steps beyond: the summed time grows faster than the length, and a doubling step past 8 um would leave the width search to bring the time back with a tail several times the smallest width, whose gate the clock drives at every decision.

.. list-table::
   :header-rows: 1

   * - length (um)
     - summed Tcmp at slow_hot (ns)
     - summed Tcmp at ss_cold (ns)
     - against the budget
   * - 0.5
     - 4.858
     - 5.028
     - meets
   * - 1.0
     - 6.122
     - 5.962
     - meets
   * - 2.0
     - 9.512
     - 8.320
     - meets
   * - 4.0
     - 18.531
     - 14.396
     - meets
   * - 8.0
     - 46.300
     - 32.673
     - meets
   * - 10.0
     - 64.593
     - 44.705
     - misses

Tail width
----------

At 10.0 um the width is found by the bidirectional search at each corner. It takes coarse steps up from the smallest width until the summed decision time at the slowest input meets the comparator budget, then fine steps down until it misses, and then one fine step up. The steps are 0.5 um and 0.05 um a finger. Each width tried has its own layout, extraction, balances, curves and slowest input. The wider of the two results is kept.

.. list-table::
   :header-rows: 1

   * - corner
     - tail width (um)
     - summed Tcmp (ns)
     - slowest input
   * - slow_hot
     - 1.2
     - 64.593
     - 177.7148 mV
   * - slow_hot
     - 3.2
     - 52.049
     - 362.2852 mV
   * - slow_hot
     - 3.0
     - 53.034
     - 362.2852 mV
   * - slow_hot
     - 2.8
     - 54.032
     - 362.2852 mV
   * - slow_hot
     - 2.6
     - 55.036
     - 362.2852 mV
   * - slow_hot
     - 2.4
     - 55.935
     - 362.2852 mV
   * - slow_hot
     - 2.2
     - 57.008
     - 362.2852 mV
   * - slow_hot
     - 2.0
     - 58.137
     - 362.2852 mV
   * - slow_hot
     - 1.8
     - 59.365
     - 177.7148 mV
   * - slow_hot
     - 1.6
     - 60.782
     - 177.7148 mV
   * - ss_cold
     - 1.2
     - 44.705
     - 177.7148 mV

The widths found are 1.8 um at slow_hot and 1.2 um at ss_cold, so the tail is 1.8 um wide and 10.0 um long. slow_hot binds: there the summed decision time at the slowest input is 59.365 ns at 1.8 um and 60.782 ns one fine step narrower, at 1.6 um, against 60 ns. At ss_cold the kept tail sums 40.159 ns.

Balances
--------

The input difference at which the kept comparator changes sides, at each decision's common mode. It is the extracted layout's offset without mismatch, since the runs draw no mismatch.

.. list-table::
   :header-rows: 1

   * - decision
     - common mode at slow_hot (V)
     - balance at slow_hot (mV)
     - common mode at ss_cold (V)
     - balance at ss_cold (mV)
   * - 1
     - 0.5400
     - 0.049
     - 0.5400
     - 0.016
   * - 2
     - 0.5400
     - 0.049
     - 0.5400
     - 0.016
   * - 3
     - 0.5400
     - 0.049
     - 0.5400
     - 0.016
   * - 4
     - 0.5400
     - 0.049
     - 0.5400
     - 0.016
   * - 5
     - 0.5400
     - 0.049
     - 0.5400
     - 0.016
   * - 6
     - 0.5400
     - 0.049
     - 0.5400
     - 0.016
   * - 7
     - 0.5400
     - 0.049
     - 0.5400
     - 0.016
   * - 8
     - 0.5440
     - 0.049
     - 0.5440
     - 0.016

Clock load
----------

The tail's gate is driven by clk at every decision: 8 decisions a conversion at 5 MS/s, one decision every 25 ns. The tail's gate charge is simulated on the tail alone, its drain, source and bulk at vss, with the gate ramped from 0 to vdd over 10 ns; its capacitance is the charge over the last 10% of the ramp, against W L eps/tox from the kit's oxide (15.41 fF/um2). The comparator's charges are simulated on the extracted comparator for one decision period, clk high for half of it, at the eighth decision's common mode and 1 LSB: the charge into clk while it is high and the charge from vdd over the period. The current is their sum over the period, against the comparator's 10 uA share of the power budget.

.. list-table::
   :header-rows: 1

   * - corner
     - tail gate charge (fC)
     - tail gate capacitance (fF)
     - W L eps/tox (fF)
     - tail gate current (uA)
     - clk charge (fC)
     - vdd charge (fC)
     - comparator current (uA)
     - runs
   * - typical
     - 220.1
     - 231.7
     - 277.4
     - 8.80
     - 258.9
     - 527.2
     - 31.44
     - ``build/sizing/runs/clock-9d07931a4960ae72``, ``build/sizing/runs/clock-001acf415c72b752``
   * - slow_hot
     - 187.2
     - 218.2
     - 277.4
     - 7.49
     - 213.0
     - 488.4
     - 28.06
     - ``build/sizing/runs/clock-eeef4183eb4b50a0``, ``build/sizing/runs/clock-46df08a460292279``
   * - fast_cold
     - 261.9
     - 244.4
     - 277.4
     - 10.48
     - 306.1
     - 578.3
     - 35.38
     - ``build/sizing/runs/clock-642df0a09d6867d8``, ``build/sizing/runs/clock-5648aec7064615de``

The comparator draws more than its 10 uA share at typical, slow_hot, fast_cold. The tail's gate is the smaller part: most of the supply charge flows while clk is high and stage two is held reset, through the latch's tail and PMOS into the outputs that the reset switches hold low, until stage one has fallen.

Decision-time curves
--------------------

The curves at the final sizes and slow_hot are listed below. The lookup that the method replaces would simulate every difference on the LSB/8 grid in the curve's range.

.. list-table::
   :header-rows: 1

   * - decision
     - common mode (V)
     - difference (mV)
     - points simulated
     - lookup points
     - saved
   * - 1
     - 0.5400
     - 0.5273 to 1080
     - 13
     - 1024
     - 1011
   * - 2
     - 0.5400
     - 0.5273 to 540
     - 11
     - 512
     - 501
   * - 3
     - 0.5400
     - 0.5273 to 270
     - 9
     - 256
     - 247
   * - 4
     - 0.5400
     - 0.5273 to 135
     - 7
     - 128
     - 121
   * - 5
     - 0.5400
     - 0.5273 to 67.5
     - 7
     - 64
     - 57
   * - 6
     - 0.5400
     - 0.5273 to 33.75
     - 5
     - 32
     - 27
   * - 7
     - 0.5400
     - 0.5273 to 16.88
     - 5
     - 16
     - 11
   * - 8
     - 0.5440
     - 0.5273 to 8.438
     - 3
     - 8
     - 5
   * - all
     - 
     - 
     - 60
     - 2040
     - 1980

Slowest input
-------------

The slowest input at slow_hot is 177.7148 mV (21.0625 LSB) from the balance, the input on the LSB/8 grid with the longest summed decision time, found from the curves and the ideal binary weights. Of inputs with equal sums the smaller wins. An input and its negative see the same residues, so only positive inputs are searched. Each decision was also simulated directly at its residue.

.. list-table::
   :header-rows: 1

   * - decision
     - residue (mV)
     - Tcmp from curves (ns)
     - Tcmp simulated (ns)
     - run
   * - 1
     - 177.7148
     - 6.7417
     - 6.7477
     - ``build/sizing/runs/decision-2b24c383b27054e1``
   * - 2
     - -362.2852
     - 6.0164
     - 6.0227
     - ``build/sizing/runs/decision-418ec2c51348bb14``
   * - 3
     - -92.2852
     - 7.1826
     - 7.1851
     - ``build/sizing/runs/decision-4a2e5ba7d3078f3e``
   * - 4
     - 42.7148
     - 7.5177
     - 7.5285
     - ``build/sizing/runs/decision-b80264243b1acbc3``
   * - 5
     - -24.7852
     - 7.6952
     - 7.7015
     - ``build/sizing/runs/decision-c9433e5a50d8a03b``
   * - 6
     - 8.9648
     - 7.9281
     - 7.9342
     - ``build/sizing/runs/decision-35f506b99580640c``
   * - 7
     - -7.9102
     - 7.9545
     - 7.9577
     - ``build/sizing/runs/decision-815cc2528e6b20e5``
   * - 8
     - 0.5273
     - 8.3284
     - 8.3425
     - ``build/sizing/runs/decision-dea8a02d110da823``
   * - sum
     - 
     - 59.3647
     - 59.4200
     - 

The summed decision time at the slowest input at slow_hot is 59.365 ns from the curves and 59.420 ns simulated, against the comparator budget of 60 ns.

Quarter tail
------------

The ``tail_quarter`` fault as a study, until the ``convert`` bench exists. The tail is cut to 1 of its 4 fingers, each finger kept, and drawn and extracted. Its curves at slow_hot give the decision times at the residues of the sized comparator's slowest input, which is the input that the conversion applies. The shortest loop that the logic can have is added: in each bit the valid gate (sg13g2_nor2_1) falls, then the comparator's outputs fall below vdd/2 and the register (sg13g2_dfrbp_1) stores the bit side by side, and the gate rises for the next decision. The cells are simulated from the kit's netlists at slow_hot with 20 fF on the gate and 5 fF on the register. No DAC settling is counted.

.. list-table::
   :header-rows: 1

   * - decision
     - residue (mV)
     - Tcmp, quarter tail (ns)
   * - 1
     - 177.7148
     - 8.757
   * - 2
     - -362.2852
     - 7.847
   * - 3
     - -92.2852
     - 9.394
   * - 4
     - 42.7148
     - 9.986
   * - 5
     - -24.7852
     - 10.332
   * - 6
     - 8.9648
     - 10.788
   * - 7
     - -7.9102
     - 10.840
   * - 8
     - 0.5273
     - 11.445
   * - sum
     - 
     - 79.389

.. list-table::
   :header-rows: 1

   * - item
     - ns
     - run
   * - gate falls
     - 0.118
     - ``build/sizing/runs/cells-cb3dcaf606575381``
   * - gate rises
     - 0.243
     - ``build/sizing/runs/cells-cb3dcaf606575381``
   * - register clock to output, the slower edge
     - 0.316
     - ``build/sizing/runs/cells-71ed77efcd8e79d2``
   * - outputs below vdd/2 after clk falls
     - 0.878
     - ``build/sizing/runs/reset-8ca3892241fd9451``
   * - one bit of the loop
     - 1.239
     - 
   * - loop, 8 bits
     - 9.909
     - 
   * - summed Tcmp at the sized comparator's slowest input
     - 79.389
     - 
   * - conversion
     - 89.298
     - 

With a quarter tail the conversion takes 89.298 ns at the sized comparator's slowest input, where its decisions sum 1.34 times the sized comparator's 59.365 ns. At the quarter tail's own slowest input the curves sum 79.389 ns. The conversion stays 60.702 ns (40.5%) under the limit of 150 ns, so the conversion-time row does not catch this fault, which would need the conversion 20% over the limit. On the extracted ADC the ``convert`` bench gives 121.832 ns at slow_hot under the fault, against 116.483 ns without it, so the fault is not caught there either (Conversion bench, Quarter tail).

Simulations
-----------

Results are cached by deck text, which holds the sizes and the conditions, so a width or a point that a search returns to is not simulated again. A run from an empty cache makes one ngspice run for each distinct simulation. A step counts only the simulations that no earlier step asked for.

.. list-table::
   :header-rows: 1

   * - step
     - simulations asked for
     - distinct simulations
   * - reset switches
     - 4
     - 4
   * - tail length and width, with curves
     - 4012
     - 1515
   * - slowest input, direct
     - 8
     - 7
   * - clock load
     - 6
     - 6
   * - quarter tail
     - 175
     - 74
   * - all
     - 4389
     - 1684

The run took 4.1 minutes on 8 workers.
