Comparator sizing
=================

This file and the tail, reset1 and reset2 widths in ``sar8/sizes.toml`` are written by ``make sizing`` (``python3 -m sizing``). Every figure below comes from the sizing run ``sizing-67df901ddf`` at alpha_cmp = 0.4. Each simulation of that run has its own folder under ``build/sizing/runs/``, and a figure that rests on one simulation names its folder.

The comparator is sized by the comparator steps of the systematic sizing method. The input pair and the latch keep their sizes. Every width that the method sets starts at the smallest that the layout generator draws. The reset switches are sized first, because stage two is reset through stage one and both load the decision. The first-stage tail is then sized to the comparator's share of the conversion time, with its length held at 0.5 um. The reset switches are checked again with the new tail, and the two searches took 2 rounds to agree.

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

Both benches simulate the comparator subcircuit that ``sar8.comparator.subckt`` writes from the sizes, with 8 fF on each of outp and outn for the logic's valid detection and buffer inputs and their wiring. The inputs are ideal sources at the common mode plus and minus half the difference. The clock edges take 100 ps, and the clock rises 1 ns after an operating point taken in reset. The models are the kit's corner libraries as ``signoff`` writes them, with one ngspice thread, seed 1, and a 5 ps step.

The decision time Tcmp runs from the rise of clk through vdd/2 to the first crossing of vdd/2 by either output. The run goes on until the outputs lie a quarter of vdd beyond vdd/2 on either side, and gives up 40 ns after the clock edge. Its x axis is log2 of the input difference, from LSB/16 to the largest residue that the decision can see on the LSB/8 input grid. That is full scale (vdd) for the first decision, and it halves at each later one. The curves are piecewise linear, with initial points at most four octaves apart. Each segment's midpoint is simulated, and a segment whose interpolation misses the simulation by more than 1% is split there, until every midpoint lies within 1%.

The reset bench holds clk high for 10 ns at the eighth decision's common mode (1.076 V at 1.08 V) and a difference of 1 LSB, so that stage one is fully discharged and stage two has decided, and then lets clk fall. A stage has settled at the last moment when one of its nodes lies more than 1 LSB from its target, vdd for dip and din and vss for outp and outn, counted from the fall of clk through vdd/2.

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

The stage-one PMOS switches (reset1) and the stage-two NMOS switches (reset2) start at the smallest width that the layout generator draws, and the stage that misses the reset time is widened, stage one first. Each step gives the longer settling time of the two corners.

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
     - 0.583
     - 0.688

The widths kept are 0.3 um for reset1 and 0.3 um for reset2, against a reset time of 3.925 ns. The last step's runs are ``build/sizing/runs/reset-8d415514a9c11213`` (slow_hot) and ``build/sizing/runs/reset-b78d2b40d61af9bf`` (ss_cold).

Tail
----

The tail width is found by the bidirectional search at each corner. It takes coarse steps up from the smallest width until the summed decision time at the slowest input meets the comparator budget, then fine steps down until it misses, and then one fine step up. Each width tried has its own curves and slowest input. The wider of the two results is kept.

.. list-table::
   :header-rows: 1

   * - corner
     - tail width (um)
     - summed Tcmp (ns)
     - slowest input
   * - slow_hot
     - 0.6
     - 3.566
     - 177.7148 mV
   * - ss_cold
     - 0.6
     - 4.023
     - 177.7148 mV

The widths found are 0.6 um at slow_hot and 0.6 um at ss_cold, so the tail is 0.6 um wide and 0.5 um long.

The smallest tail that the layout generator draws already meets the budget at both corners, with at most 4.023 ns against 60 ns, so the search ends at its lower bound and the budget does not set the tail width.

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
     - 15
     - 1024
     - 1009
   * - 2
     - 0.8100
     - 0.5273 to 540
     - 13
     - 512
     - 499
   * - 3
     - 0.9450
     - 0.5273 to 270
     - 11
     - 256
     - 245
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
     - 62
     - 2040
     - 1978

Slowest input
-------------

The slowest input at slow_hot is 177.7148 mV (21.0625 LSB), the input on the LSB/8 grid with the longest summed decision time, found from the curves and the ideal binary weights. Of inputs with equal sums the smaller wins. An input and its negative see the same residues, so only positive inputs are searched. Each decision was also simulated directly at its residue.

.. list-table::
   :header-rows: 1

   * - decision
     - residue (mV)
     - Tcmp from curves (ns)
     - Tcmp simulated (ns)
     - run
   * - 1
     - 177.7148
     - 0.3284
     - 0.3282
     - ``build/sizing/runs/decision-46026d839596e53f``
   * - 2
     - -362.2852
     - 0.2969
     - 0.2968
     - ``build/sizing/runs/decision-d9ecb0dc036168e8``
   * - 3
     - -92.2852
     - 0.3447
     - 0.3445
     - ``build/sizing/runs/decision-5b5cd6deb38f170b``
   * - 4
     - 42.7148
     - 0.4019
     - 0.4004
     - ``build/sizing/runs/decision-4ba41c0845dda2ff``
   * - 5
     - -24.7852
     - 0.4413
     - 0.4412
     - ``build/sizing/runs/decision-27a49bde873e8fe4``
   * - 6
     - 8.9648
     - 0.5134
     - 0.5134
     - ``build/sizing/runs/decision-a7648d51c84d93a4``
   * - 7
     - -7.9102
     - 0.5227
     - 0.5227
     - ``build/sizing/runs/decision-b0b17df2a3a39145``
   * - 8
     - 0.5273
     - 0.7170
     - 0.7170
     - ``build/sizing/runs/decision-f0db404165e249c0``
   * - sum
     - 
     - 3.5663
     - 3.5643
     - 

The summed decision time at the slowest input at slow_hot is 3.566 ns from the curves and 3.564 ns simulated, against the comparator budget of 60 ns.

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
     - 2
   * - tail and curves
     - 130
     - 130
   * - slowest input, direct
     - 8
     - 7
   * - all
     - 142
     - 139
