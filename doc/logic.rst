Loop logic
==========

``sar8_logic`` is the ADC's asynchronous loop. It clocks the comparator, stores each decision and drives the bottom-plate drivers of the DAC. It is built only from sg13g2_stdcell cells, and ``sar8.logic`` writes it from the switching list of ``sar8/switching.toml``, so the plain list gives another netlist from the same code. The netlist is written as structural Verilog of kit cells, as the SPICE schematic for LVS, and as an xschem symbol (``python3 -m sar8.logic --out build/logic --symbol``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - the VDD strap on the right, the VSS strap on the left, both on Metal1
   * - ``clk``
     - input
     - sampling while high; the conversion starts on the falling edge
   * - ``pd``
     - input
     - power-down while high
   * - ``outp``, ``outn``
     - input
     - the comparator's outputs, low in reset, the winner's rising
   * - ``ck``
     - output
     - the comparator's clock
   * - ``cp1_vss`` … ``cn7_vss``
     - output
     - the group controls, in the DAC's port order; a control high puts its group's bottom plate at vss
   * - ``d7`` … ``d0``
     - output
     - the code, offset binary, ``d7`` from the first decision, valid while ``done`` is high
   * - ``done``
     - output
     - rises when the eighth decision is stored, falls when the next sample starts

Operation
---------

While ``clk`` or ``pd`` is high every register is cleared. A cleared register holds its groups in the sampling state: the vss halves at vss, the vdd halves at vdd. ``ck`` is low, so the comparator is in reset.

A flop clocked by ``clk`` and cleared by ``pd``, its input the inverse of ``pd``, arms the loop. After ``pd`` falls, ``ck`` stays low until ``clk`` has risen and fallen once, so no decision and no ``done`` can come before the first sample.

When ``clk`` falls, ``ck`` rises and the comparator decides. Each of ``outp`` and ``outn`` enters through one sg13g2_buf_2, placed in the top row beside the pins, so that the comparator sees one cell input and not the nine behind it. The valid gate is an XOR of the two, so it fires when the outputs differ and never when both rise together. Valid high takes ``ck`` low at once, and the comparator resets. When valid falls again, ``ck`` rises after a chain of two sg13g2_dlygate4sd3_1 cells. Valid falls only once the comparator's outputs are low, 1.5 ns after its clock falls at slow_hot, and the last of its nodes settles 0.43 ns after that (Comparator sizing, Reset switches). The DAC's slowest group settles 2.162 ns after its control moves (Capacitor DAC, Drivers). So the chain only has to cover what is left of both, and the two cells give about 1.1 ns at slow_hot from the kit's slow Liberty. The fall of ``ck`` is not delayed, because it only ends the decision.

Each bit has two latches of cross-coupled NAND gates, one set by ``outp`` and one by ``outn``, each through a NAND with the bit's token. The tokens are a thermometer of seven flops that step on the fall of valid, when both outputs are low, and each token is also gated by valid. A token therefore changes only while the comparator is in reset, no latch can be set by the decision before its own, and a common rise of both outputs sets no latch. The first token is also gated by the clear, which the flops give the others, so that a clear that comes while an output is still high wins over the set. The latch outputs drive the controls directly. When ``outp`` wins bit k, ``cpk_vdd`` goes high (the p side's vdd half goes down) and ``cnk_vss`` goes low (the n side's vss half goes up), and the other way round when ``outn`` wins. The single LSB unit moves on the lower side only. ``done`` is the NAND of the eighth bit's two inverted outputs, and it stops ``ck``.

The loop holds 89 cells and 596 transistors, counted from the kit's cell netlists, against a budget of 600. The plain list gives 83 cells and 572 transistors.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - Use
   * - sg13g2_nand2_1
     - 56
     - the 16 latches (two each), their set gates, six token gates, and ``done``
   * - sg13g2_nor2_1
     - 8
     - the clear and seven token gates
   * - sg13g2_dfrbpq_1
     - 8
     - the seven token flops and the arming flop
   * - sg13g2_buf_1
     - 6
     - the code outputs whose latch output is also a control (``d7`` to ``d2``); ``d1`` and ``d0`` are latch outputs
   * - sg13g2_dlygate4sd3_1
     - 2
     - the wait before the next decision
   * - sg13g2_inv_1
     - 2
     - ``pd`` and valid inverted
   * - sg13g2_xor2_1, sg13g2_and2_1
     - 1, 1
     - the valid gate, the last token
   * - sg13g2_nand3_1, sg13g2_nor3_1, sg13g2_buf_2
     - 1, 1, 3
     - ``ck`` and its buffer, and the two input buffers

Layout
------

``hearthlay.rows`` places the cells in the order of the netlist along rows on CoreSite (0.48 by 3.78 um), the odd rows flipped so that neighbouring rows share a rail, and ends each row with the kit's fill cells. It writes a placed DEF with the pins on Metal2 along the top edge. ``hearthlay.route.route_rows`` routes it with OpenROAD's global and detailed router, reading the kit's technology and cell LEFs, on Metal2 to Metal4. A missing tool, LEF or DEF, an OpenROAD error, a missing violation report or any violation fails. KLayout then reads the routed DEF with the kit's cell GDS in place of each macro, through a layer map written from the kit's layer table. It adds the VSS strap on the left and the VDD strap on the right, to which every rail of that net runs on Metal1. ``make logic`` does all of this.

The block is 7 rows of 46.56 um, 1409 um2 with the straps and the pin space (``signoff run``). The router's run takes about 20 s (``make logic`` of this landing). ``signoff run signoff/sar8.toml`` passes drc, lvs and pex on it, with the kit's cells as subcircuits from the kit. The extracted netlist holds 602 devices, because Magic splits the folded devices of the three sg13g2_buf_2 cells.

Timing
------

``benches/studies/logic_timing.py`` (``make studies``) simulates the extracted loop with ngspice. A comparator made of behavioural sources drives ``outp`` and ``outn``: the winner rises 7.5 ns after ``ck`` rises, which is the comparator's 60 ns budget over eight decisions, and both fall 1.5 ns after ``ck`` falls, as the comparator's outputs do at slow_hot (Comparator sizing, Reset switches). ``ck`` carries 216 fF, the comparator's clock input (its 258.9 fC a decision at typical over vdd, Comparator sizing, Clock load). The study fails if a decision or a reset of the sources is more than 0.05 ns off its time. The figures below are from its run on the extracted loop of this landing (``build/studies/logic_timing``). The study takes about 80 s of wall time and 4.6 CPU-minutes.

At slow_hot, for the code 10101010:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Against
   * - Tf a bit, valid (an output through vdd/2) to ``ck`` falling through vdd/2
     - 2.085 to 2.152 ns
     -
   * - Tr a bit, the loser's fall through vdd/2 to ``ck`` rising through vdd/2 (bit 1: ``clk`` falling to ``ck`` rising)
     - 3.184 to 3.261 ns (0.839 ns)
     -
   * - sum of Tf + Tr over the eight bits, with the wait inside Tr
     - 40.408 ns
     - 45 ns, the loop's budget
   * - shortest time ``ck`` is low between decisions
     - 4.688 ns
     - 1.928 ns, the comparator's last node settled (Comparator sizing, Reset switches)
   * - shortest time from a bit's last control edge to the next rise of ``ck``
     - 4.536 ns
     - 2.162 ns, the DAC's slowest step to LSB/4 (Capacitor DAC, Drivers)
   * - rises of ``ck`` with no decision
     - 0
     -

Tf is about 2.1 ns, because the sg13g2_buf_2 takes 1.06 ns to raise ``ck`` and 0.83 ns to lower it (10 to 90%) into the comparator's 216 fF. The comparator's sizing assumes 100 ps clock edges and 1.7 ns of Tr + Tf a bit (Comparator sizing, Time budget), and the loop takes 5.05 ns a bit. Both sums together still fit the 105 ns of the plan's budget (60 ns of decisions and 40.4 ns of loop).

At typical, over one conversion at 5 MS/s (``clk`` 50 ns high, the code read back from ``d7`` to ``d0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mid-scale code
     - Full-scale code
   * - the loop's current from vdd, the clock load's charge left out
     - 27.042 uA
     - 27.988 uA
   * - the current that charges the comparator's clock input
     - 10.416 uA
     - 10.437 uA

Both miss the loop's 25 uA share of the plan's budget, by 8% and 12%. The clock input's current belongs to the comparator's share, and the rebuilt comparator (Design review, S24) would take it from 10.4 uA to about 0.6 uA.

With ``ck`` high and both of ``outp`` and ``outn`` ramped together to vdd/2 and held there for 20 ns, ``ck`` stays high and no control moves at typical, slow_hot, fast_cold and ss, -40 C, 1.08 V. The valid gate and the latches ignore a common rise.

The loop loads ``outp`` with 5.351 fF and ``outn`` with 5.638 fF at typical, measured from the charge into each over a slow ramp. The kit's typical Liberty gives 2.62 fF for the input buffer's pin, and the extracted wiring adds 2.61 fF and 2.98 fF, so the hand figures are 5.232 fF and 5.601 fF, within 2.3%. This load replaces the comparator sizing's estimate of 8 fF a side, which it undercuts by more than 2 fF, so the sizing was run again with 5.64 fF (Comparator sizing).

In power-down at ff, 1.32 V and 27 C, the loop leaks 76.934 nA from vdd, from an operating point with ``pd`` high, the larger of ``clk`` low and high. The stretch row's 100 nA is for the whole ADC.
