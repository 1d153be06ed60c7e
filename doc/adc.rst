Top level
=========

``sar8_adc`` is the whole converter: the analog core ``sar8_core`` with the plain sampling cell, and the loop ``sar8_logic`` below it, placed and wired by ``sar8.adc``. Both cells are read from their built layouts, ``build/gds/sar8_core-plain.gds`` and ``build/gds/sar8_logic.gds``, so ``make adc`` builds them first, and ``python3 -m sar8.build sar8_adc`` refuses a missing one with the command that makes it. The placed cells lose their own labels, and the ADC's top cell names every port.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal; Metal1 pins at the feet of the loop's straps, ``vss`` on the left, ``vdd`` on the right
   * - ``vinp``, ``vinn``
     - input
     - differential input; Metal2 pins at the left and right edges, on the sampling switches' input tracks
   * - ``clk``
     - input
     - samples while high, and the conversion starts on the falling edge; Metal3 pin at the foot of its riser left of the arrays
   * - ``pd``
     - input
     - power-down while high. On wake ``pd`` must fall 20 to 60 ns before the rising edge of ``clk`` that starts the first sample, and ``wake_time`` holds only inside that window. Metal3 pin beside ``clk``'s
   * - ``d7`` … ``d0``
     - output
     - the code, offset binary, valid while ``done`` is high; Metal3 pins at the right edge
   * - ``done``
     - output
     - rises when the eighth decision is stored, falls when the next sample starts; Metal3 pin at the right edge

Placement
---------

The core keeps its own origin, with its axis at x = 0. The loop lies below it with its pins facing up, shifted so that the midpoint between its last p-side control pin (``cp7_vss``) and its first n-side one (``cn1_vss``) falls on the axis. The channel between the core's lower edge, where the DAC's driver inputs end, and the loop's upper edge is 14.57 um high. Every track in it is set from the two cells' pins and the library's routing pitch of 0.54 um, so a rebuilt core or loop moves the wiring with it.

Routing
-------

Each control leaves its driver input on Metal2 straight down to its track, runs on Metal3 to above its loop pin, and drops on Metal4 to a via stack just above the loop, which meets the pin on Metal2. Every control therefore takes the shortest Manhattan path between its two pins. A p-side control and its n-side partner share one track, with ``cp1_vss`` and ``cn1_vss`` nearest the core, and their drops from the core are mirror images. The loop's pins run in one order across its edge, ``cp1_vss`` to ``cp7_vss`` and then ``cn1_vss`` to ``cn7_vss``, so the horizontal runs cannot be mirrored: the p side's grow from 1.45 um for ``cp1_vss`` to 36.15 um for ``cp7_vss``, and the n side's lie between 12.47 and 22.23 um.

``outp`` and ``outn`` cross the channel on Metal3 and rise on Metal2 2.16 um either side of the axis, between the two arrays, where the core's supply straps run on the axis itself. They turn out on Metal2 under the core's supply bars, 0.21 um below the sampling cell, rise on Metal3 1 um outside the top plates' TopMetal2 risers, so that neither runs under a plate, and come in on Metal5 onto their Metal3 columns at 65.59 um, the height of the lower of the two output pins. From the channel up, the two routes are mirror images.

``clk``, ``pd`` and ``ck`` cross the channel to the left and rise on Metal3 outside the left array, 1.08 um apart. ``clk`` and ``pd`` come in on Metal5 to the left ends of their tracks in the sampling cell. ``ck`` comes over the comparator and down the axis onto the top of its Metal4 trunk, so that it passes the comparator's two halves alike. The clocks are kept off the axis because they would run beside the outputs there: a first version of the generator with all five nets on the axis 0.54 um apart gave ``outp`` 31.9 fF and ``outn`` 32.7 fF of routing wiring, 14.7 fF of ``outp``'s to ``clk``. The detour makes ``ck``'s route about 209 um long.

``d7`` to ``d0`` and ``done`` rise from the loop to their own tracks, the rightmost pin lowest so that no two cross, and run on Metal3 to the right edge. ``vinp`` and ``vinn`` continue their input tracks on Metal2 to the left and right edges.

``vss`` runs 1 um wide on Metal1 from the top of the loop's left strap straight up into the bottom of the drivers' p ring. ``vdd`` runs from the loop's right strap across the channel and up past the end of the p ring to the side of the n ring. The ADC adds no active area and no tie of its own: the loop ties the substrate in every ``vss`` rail and the core's devices sit in guard rings. On the drawn ADC every N+ active outside NWell lies within 5 um of a substrate tie, against the 20 um of LU.b. That distance comes from a KLayout region check run once on ``build/gds/sar8_adc.gds``, since the project's own LU.b check is not written yet.

Sign-off
--------

The ADC is 102.38 by 138.15 um, 14144 um2 (figure ``sar8_adc.area_um2`` of the ``signoff run`` of commit cc36de0 in ``.ci/run``). In that run drc, lvs and pex pass on ``sar8_adc`` and on every other drawn cell. netgen matches 724 devices on each side, after it merges parallel devices, and the 15 ports, and the extraction holds 1961 fF of wiring. The area meets the stretch row ``area`` (50000 um2).

The schematic is ``xschem/sar8_adc.sch``, written by ``python3 -m sar8.views write`` from the ADC's subcircuit, and LVS compares the layout with xschem's netlist of it, ``build/netlist/sar8_adc.spice``. It places the core's symbol, whose schematics go down to the kit's devices, and the loop's symbol. The loop's netlist is the structural one of kit cells that ``sar8.logic`` writes, not xschem's, so its symbol is a primitive: xschem writes its instance line and no subcircuit for it, and signoff takes the loop's subcircuit from ``sar8_logic``'s own entry (``build/logic/sar8_logic.spice``) and its cells from the kit, as it does when it checks the loop alone. The loop is compared device by device and never as a black box.

Top plates
----------

``make check-adc`` extracts the ADC with ``signoff extract`` and runs the DAC check on the core's plates and bit lines inside it, as ``make check-core`` does on the core alone, with the same limits. Every weight is the core's to the last digit printed. The top plates' parasitics are 31.431 fF on ``topp`` and 31.332 fF on ``topn``, 0.099 fF apart, against 31.251 fF each in the core alone. Each output couples 0.13 fF to its own plate. ``clk`` and ``pd`` couple 0.064 and 0.084 fF to ``topp`` only, because their Metal5 passes under the p side's riser, and that makes the difference.

Wiring
------

The table gives each routed net's own device capacitance, its extracted wiring in the ADC, the part of that wiring that the core and the loop carry alone, and the rest, which the routing adds. Every coupling is counted on both of its nets. The device column is the sum, over every transistor terminal on the net in the flat extracted ADC, of the kit model's capacitance at typical, the loop's standard cells included and the overlaps counted on both their nets. The operating point is the ADC sampling mid-supply (``clk`` high, ``pd`` low, ``vinp`` and ``vinn`` at 0.6 V), in which the loop is cleared. Every ``_vss`` control is then high and every ``_vdd`` control low, and ``ck`` is low with the comparator in reset.

The figures are from ``make build/studies/adc_wiring.txt``, one of the targets of ``make studies``, built from the same sources as the run above. ``python3 -m benches.studies.wiring table`` on the netlist of ``make check-adc`` gives the device figures (``build/studies/adc_devices.txt``), and ``python3 -m sar8.adc wiring --devices`` sets them beside the wiring of that netlist and of the core's and the loop's own ``signoff extract`` netlists.

The kit's cells leave one state of the operating point open. With ``clk`` high the loop's arm flop (``sg13g2_dfrbpq_1``) holds whatever it took at the rising edge, and both values solve the operating point. ngspice settles on ``armed`` high, the state after a rising edge with ``pd`` low, and the testbench adds no source or nodeset to get it. ``armed`` reaches no net of the table through a device terminal, and a run with the flop's master latch held the other way by a source in a copy of the netlist gave every device figure of the table unchanged.

.. list-table::
   :header-rows: 1

   * - net
     - devices (fF)
     - ADC (fF)
     - core (fF)
     - loop (fF)
     - routing (fF)
   * - ``cp1_vss``
     - 6.49
     - 18.17
     - 2.85
     - 12.92
     - 2.40
   * - ``cn1_vss``
     - 6.49
     - 15.17
     - 2.85
     - 7.47
     - 4.85
   * - ``cp1_vdd``
     - 7.28
     - 23.14
     - 2.69
     - 17.50
     - 2.95
   * - ``cn1_vdd``
     - 5.89
     - 18.74
     - 2.69
     - 9.35
     - 6.69
   * - ``cp2_vss``
     - 5.35
     - 25.61
     - 2.93
     - 18.92
     - 3.76
   * - ``cn2_vss``
     - 5.35
     - 21.40
     - 2.93
     - 11.59
     - 6.89
   * - ``cp2_vdd``
     - 6.27
     - 20.41
     - 2.55
     - 12.21
     - 5.64
   * - ``cn2_vdd``
     - 4.88
     - 20.58
     - 2.55
     - 10.84
     - 7.19
   * - ``cp3_vss``
     - 4.88
     - 15.35
     - 2.62
     - 6.63
     - 6.09
   * - ``cn3_vss``
     - 4.88
     - 23.84
     - 2.62
     - 13.77
     - 7.44
   * - ``cp3_vdd``
     - 5.98
     - 31.55
     - 2.64
     - 21.65
     - 7.26
   * - ``cn3_vdd``
     - 4.59
     - 22.92
     - 2.64
     - 12.17
     - 8.11
   * - ``cp4_vss``
     - 4.81
     - 17.77
     - 2.65
     - 6.84
     - 8.28
   * - ``cn4_vss``
     - 4.81
     - 20.57
     - 2.65
     - 9.92
     - 8.00
   * - ``cp4_vdd``
     - 5.98
     - 30.99
     - 2.65
     - 18.95
     - 9.39
   * - ``cn4_vdd``
     - 4.59
     - 20.16
     - 2.65
     - 9.30
     - 8.21
   * - ``cp5_vss``
     - 4.81
     - 23.74
     - 2.65
     - 10.30
     - 10.79
   * - ``cn5_vss``
     - 4.81
     - 19.47
     - 2.65
     - 8.34
     - 8.48
   * - ``cp5_vdd``
     - 5.98
     - 31.62
     - 2.65
     - 17.43
     - 11.54
   * - ``cn5_vdd``
     - 4.59
     - 15.44
     - 2.65
     - 4.11
     - 8.68
   * - ``cp6_vss``
     - 4.81
     - 28.50
     - 2.65
     - 13.17
     - 12.68
   * - ``cn6_vss``
     - 4.81
     - 17.92
     - 2.65
     - 5.99
     - 9.28
   * - ``cp6_vdd``
     - 5.98
     - 33.89
     - 2.65
     - 17.10
     - 14.15
   * - ``cn6_vdd``
     - 4.59
     - 19.60
     - 2.65
     - 7.67
     - 9.27
   * - ``cp7_vss``
     - 4.81
     - 19.81
     - 2.61
     - 7.44
     - 9.76
   * - ``cn7_vss``
     - 4.81
     - 25.52
     - 2.61
     - 16.53
     - 6.38
   * - ``outp``
     - 4.79
     - 23.27
     - 7.69
     - 2.61
     - 12.97
   * - ``outn``
     - 4.79
     - 23.77
     - 7.72
     - 2.98
     - 13.06
   * - ``ck``
     - 39.07
     - 51.25
     - 20.12
     - 15.06
     - 16.08

The routing adds 104.7 fF to the p side's controls and 99.5 fF to the n side's, and a p-side control's share grows with its horizontal run. Most of the difference between two partners lies inside the loop, whose own extraction gives the controls 4.11 to 21.65 fF. Each output carries about 13 fF of routing, more than the core and the loop give it together. Note that the comparator's sizing has seen only the loop's 5.64 fF on each output (Comparator sizing), so the decision time in the ADC is longer than the sizing's until the sizing is run again with these figures.

A p-side ``_vdd`` control carries 1.39 fF more device capacitance than its partner because it also drives the buffer that gives its bit to the code. ``ck``'s figure is for the comparator's tail off, and its four 0.45 by 10 um devices hold 277 fF at Cox W L once they turn on. By hand, ``cp4_vss`` (at vdd) carries 5.36 fF against the table's 4.81 fF, counting Cox W L at the kit's 2.24 nm oxide on its two NMOS gates that are on (0.3 and 0.74 by 0.13 um, 2.08 fF), the kit's overlap of 0.29 fF/um (PMOS) and 0.31 fF/um (NMOS) on its 8.5 um of gate and diffusion edges (2.52 fF), and its three drain junctions at zero bias (0.76 fF).
