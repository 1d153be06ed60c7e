Comparator sizing
=================

This file and the tail's length and width and the reset1 and reset2 widths in ``sar8/sizes.toml`` are written by ``make sizing`` (``python3 -m sizing``). Every figure below comes from the sizing run ``sizing-2c2fc89f01`` at alpha_cmp = 0.4. Each simulation of that run has its own folder under ``build/sizing/runs/``, and a figure that rests on one simulation names its folder.

The comparator is sized by the comparator steps of the systematic sizing method (A Systematic Design Methodology of Asynchronous SAR ADCs, Section III-A2). The input pair and the latch keep their sizes. Every width that the method sets starts at the smallest that the layout generator draws. The reset switches are sized first, because stage two is reset through stage one and both load the decision. The first-stage tail's length is then taken from a ladder and its width from the search, so that the summed decision time at the slowest input approaches the comparator's share of the conversion time. The reset switches are checked again with the new tail, and the rounds go on until the reset widths no longer move.

Every decision and reset figure is of the extracted comparator. For each set of sizes that the searches try, ``sar8.comparator`` draws the layout and ``signoff extract`` extracts it, and the benches simulate that netlist; the run made 17 extractions. The schematic is not simulated.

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
     - 1.4
   * - 2
     - 0.3
     - 0.3
     - 10.0, kept
     - 1.4, kept

A round sizes the reset switches with the tail of the round before (the starting tail in the first), then searches the tail's length and width. The rounds end when the reset widths do not move, and the tail of the last round is then kept without a search.

The sizes kept: a tail of 4 fingers of 0.35 um, 1.4 um in all, 10.0 um long; reset1 0.3 um and reset2 0.3 um.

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

The benches simulate the extracted comparator with 8 fF on each of outp and outn for the logic's valid detection and buffer inputs and their wiring. The inputs are ideal sources at the common mode plus and minus half the difference. The clock edges take 100 ps, and the clock rises 1 ns after an operating point taken in reset. The models are the kit's corner libraries as ``signoff`` writes them, with one ngspice thread, seed 1, and a 5 ps step.

The decision time Tcmp runs from the rise of clk through vdd/2 to the first crossing of vdd/2 by either output. The run goes on until the outputs lie a quarter of vdd beyond vdd/2 on either side, and gives up 200 ns after the clock edge. A drawn comparator is not balanced at zero input, and it decides slowest where it is. So at each common mode the input at which the decision changes sides is found first, by bisection from 67.5 mV (vdd/16) on either side down to LSB/256, and every difference below is counted from that balance. A common mode at which the two ends decide the same way is refused as a comparator that decides the wrong way.

The curves' x axis is log2 of the input difference, from LSB/16 to the largest residue that the decision can see on the LSB/8 input grid. That is full scale (vdd) for the first decision, and it halves at each later one. The curves are piecewise linear, with initial points at most four octaves apart. Each segment's midpoint is simulated, and a segment whose interpolation misses the simulation by more than 1% is split there, until every midpoint lies within 1%.

The reset bench holds clk high for 40 ns at the eighth decision's common mode (1.076 V at 1.08 V) and a difference of 1 LSB, so that stage one is fully discharged and stage two has decided, and then lets clk fall. A stage has settled at the last moment when one of its nodes lies more than 1 LSB from its target, vdd for dip and din and vss for outp and outn, counted from the fall of clk through vdd/2.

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
     - 3.358
     - 3.523

The widths kept are 0.3 um for reset1 and 0.3 um for reset2, against a reset time of 3.925 ns. The last step's runs are ``build/sizing/runs/reset-7492e15e9dfc972b`` (slow_hot) and ``build/sizing/runs/reset-b1d295822fc4c5b0`` (ss_cold). Both outputs lie below vdd/2 2.478 ns after the fall at slow_hot and 2.218 ns after the fall at ss_cold.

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
     - wrong way
     - wrong way
     - decides the wrong way at slow_hot, ss_cold
   * - 1.0
     - 11.740
     - wrong way
     - decides the wrong way at ss_cold
   * - 2.0
     - 12.464
     - 12.971
     - meets
   * - 4.0
     - 20.342
     - 16.160
     - meets
   * - 8.0
     - 45.224
     - 29.770
     - meets
   * - 10.0
     - 61.652
     - 39.027
     - misses

At a rung marked wrong way the comparator at the smallest width decides against the sign of its input at some common mode, within the bisection's span; a wider tail is faster still, so the ladder goes on. At 0.5 um: tail 1.2 um by 0.5 um at slow_hot: at common mode 0.81 V and slow_hot the decision does not change sides between -67.5 and +67.5 mV (build/sizing/runs/decision-3c36ffee5438ed40, build/sizing/runs/decision-8d23cd9b96e10a09); tail 1.2 um by 0.5 um at ss_cold: at common mode 0.81 V and ss_cold the decision does not change sides between -67.5 and +67.5 mV (build/sizing/runs/decision-4442ab97a9cf3a0a, build/sizing/runs/decision-67fed674b4e5f770). At 1.0 um: tail 1.2 um by 1 um at ss_cold: at common mode 0.81 V and ss_cold the decision does not change sides between -67.5 and +67.5 mV (build/sizing/runs/decision-2cf700fb0d02f0d1, build/sizing/runs/decision-10ff076c98d17408).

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
     - 61.652
     - 24.7852 mV
   * - slow_hot
     - 3.2
     - 48.246
     - 24.7852 mV
   * - slow_hot
     - 3.0
     - 48.814
     - 24.7852 mV
   * - slow_hot
     - 2.8
     - 49.462
     - 24.7852 mV
   * - slow_hot
     - 2.6
     - 50.201
     - 24.7852 mV
   * - slow_hot
     - 2.4
     - 51.104
     - 24.7852 mV
   * - slow_hot
     - 2.2
     - 52.092
     - 24.7852 mV
   * - slow_hot
     - 2.0
     - 53.263
     - 24.7852 mV
   * - slow_hot
     - 1.8
     - 54.689
     - 24.7852 mV
   * - slow_hot
     - 1.6
     - 56.451
     - 24.7852 mV
   * - slow_hot
     - 1.4
     - 58.695
     - 24.7852 mV
   * - ss_cold
     - 1.2
     - 39.027
     - 8.9648 mV

The widths found are 1.4 um at slow_hot and 1.2 um at ss_cold, so the tail is 1.4 um wide and 10.0 um long. slow_hot binds: there the summed decision time at the slowest input is 58.695 ns at 1.4 um and 61.652 ns one fine step narrower, at 1.2 um, against 60 ns. At ss_cold the kept tail sums 36.982 ns.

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
     - 2.192
     - 0.5400
     - 1.178
   * - 2
     - 0.8100
     - 4.853
     - 0.8100
     - 6.023
   * - 3
     - 0.9450
     - 5.990
     - 0.9450
     - 8.363
   * - 4
     - 1.0125
     - 6.534
     - 1.0125
     - 9.476
   * - 5
     - 1.0463
     - 6.806
     - 1.0463
     - 10.003
   * - 6
     - 1.0631
     - 6.930
     - 1.0631
     - 10.267
   * - 7
     - 1.0716
     - 7.004
     - 1.0716
     - 10.399
   * - 8
     - 1.0758
     - 7.029
     - 1.0758
     - 10.456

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
     - 173.0
     - 181.4
     - 215.8
     - 6.92
     - 276.8
     - 554.3
     - 33.24
     - ``build/sizing/runs/clock-1801fdb3602bb0b6``, ``build/sizing/runs/clock-ff0b8c431568d3d6``
   * - slow_hot
     - 146.7
     - 170.8
     - 215.8
     - 5.87
     - 223.2
     - 487.9
     - 28.44
     - ``build/sizing/runs/clock-0e127338f9f3d445``, ``build/sizing/runs/clock-b913e35375c06edf``
   * - fast_cold
     - 206.4
     - 191.3
     - 215.8
     - 8.25
     - 324.8
     - 667.5
     - 39.69
     - ``build/sizing/runs/clock-d8a78b9e43b902e1``, ``build/sizing/runs/clock-ac4b2a1649323924``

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
     - 11
     - 1024
     - 1013
   * - 2
     - 0.8100
     - 0.5273 to 540
     - 9
     - 512
     - 503
   * - 3
     - 0.9450
     - 0.5273 to 270
     - 7
     - 256
     - 249
   * - 4
     - 1.0125
     - 0.5273 to 135
     - 5
     - 128
     - 123
   * - 5
     - 1.0463
     - 0.5273 to 67.5
     - 5
     - 64
     - 59
   * - 6
     - 1.0631
     - 0.5273 to 33.75
     - 5
     - 32
     - 27
   * - 7
     - 1.0716
     - 0.5273 to 16.88
     - 5
     - 16
     - 11
   * - 8
     - 1.0758
     - 0.5273 to 8.438
     - 3
     - 8
     - 5
   * - all
     - 
     - 
     - 50
     - 2040
     - 1990

Slowest input
-------------

The slowest input at slow_hot is 24.7852 mV (2.9375 LSB) from the balance, the input on the LSB/8 grid with the longest summed decision time, found from the curves and the ideal binary weights. Of inputs with equal sums the smaller wins. An input and its negative see the same residues, so only positive inputs are searched. Each decision was also simulated directly at its residue.

.. list-table::
   :header-rows: 1

   * - decision
     - residue (mV)
     - Tcmp from curves (ns)
     - Tcmp simulated (ns)
     - run
   * - 1
     - 24.7852
     - 10.8239
     - 10.8750
     - ``build/sizing/runs/decision-b52a4ff4a73c3f03``
   * - 2
     - -515.2148
     - 6.3826
     - 6.3914
     - ``build/sizing/runs/decision-a307d21553439fa7``
   * - 3
     - -245.2148
     - 6.3819
     - 6.3949
     - ``build/sizing/runs/decision-22fa10db8bf953a5``
   * - 4
     - -110.2148
     - 6.4366
     - 6.4496
     - ``build/sizing/runs/decision-82af935fc727b793``
   * - 5
     - -42.7148
     - 6.6204
     - 6.6721
     - ``build/sizing/runs/decision-5c7b673e3c646d57``
   * - 6
     - -8.9648
     - 7.0581
     - 7.5156
     - ``build/sizing/runs/decision-2a2a624c1f3f1f8b``
   * - 7
     - 7.9102
     - 7.0748
     - 7.7453
     - ``build/sizing/runs/decision-ee61abe13fbe2597``
   * - 8
     - -0.5273
     - 7.9168
     - 7.1105
     - ``build/sizing/runs/decision-2258a195beea66f9``
   * - sum
     - 
     - 58.6952
     - 59.1543
     - 

The summed decision time at the slowest input at slow_hot is 58.695 ns from the curves and 59.154 ns simulated, against the comparator budget of 60 ns.

Quarter tail
------------

The ``tail_quarter`` fault as a study, until the ``convert`` bench exists. The tail is cut to 1 of its 4 fingers, each finger kept, and drawn and extracted. Its curves at slow_hot give the decision times at the residues of the sized comparator's slowest input, which is the input that the conversion applies. The shortest loop that the logic can have is added: in each bit the valid gate (sg13g2_nor2_1) falls, then the comparator's outputs fall below vdd/2 and the register (sg13g2_dfrbp_1) stores the bit side by side, and the gate rises for the next decision. The cells are simulated from the kit's netlists at slow_hot with 20 fF on the gate and 5 fF on the register. No DAC settling is counted.

.. list-table::
   :header-rows: 1

   * - decision
     - residue (mV)
     - Tcmp, quarter tail (ns)
   * - 1
     - 24.7852
     - 15.138
   * - 2
     - -515.2148
     - 9.226
   * - 3
     - -245.2148
     - 9.239
   * - 4
     - -110.2148
     - 9.354
   * - 5
     - -42.7148
     - 9.708
   * - 6
     - -8.9648
     - 10.413
   * - 7
     - 7.9102
     - 10.446
   * - 8
     - -0.5273
     - 11.473
   * - sum
     - 
     - 84.996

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
     - 1.388
     - ``build/sizing/runs/reset-a73fa60bd1889dcb``
   * - one bit of the loop
     - 1.749
     - 
   * - loop, 8 bits
     - 13.989
     - 
   * - summed Tcmp at the sized comparator's slowest input
     - 84.996
     - 
   * - conversion
     - 98.985
     - 

With a quarter tail the conversion takes 98.985 ns at the sized comparator's slowest input, where its decisions sum 1.45 times the sized comparator's 58.695 ns. At the quarter tail's own slowest input the curves sum 84.996 ns. The conversion stays 51.015 ns (34.0%) under the limit of 150 ns, so the conversion-time row does not catch this fault, which would need the conversion 20% over the limit.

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
     - 3623
     - 3284
   * - slowest input, direct
     - 8
     - 8
   * - clock load
     - 6
     - 6
   * - quarter tail
     - 166
     - 166
   * - all
     - 3981
     - 3642

The run took 3.6 minutes on 8 workers.
