Capacitor DAC
=============

``sar8_cdac`` holds both capacitor arrays of the differential DAC and the bottom-plate drivers of every switched group. Each side has 128 unit MIMs under one top plate: the switched groups of the split scheme and one fixed unit. The top plates, ``topp`` and ``topn``, are sampled by the sampling switches and compared by the comparator in ``sar8_core``. After each decision the lower side's vss half of the next bit is driven up and the higher side's vdd half down, so every bottom plate switches once, in one direction, and the common mode stays at the sampled one (Comparator, Switching scheme). The cell is drawn by ``sar8.cdac`` from the chosen scheme of ``sar8/switching.toml``; the plain scheme is another list and draws through the same code.

.. list-table::
   :header-rows: 1

   * - Group (each side)
     - Units
     - Samples at
     - Switches after decision
   * - ``b1_vss``, ``b1_vdd``
     - 32, 32
     - vss, vdd
     - 1
   * - ``b2_vss``, ``b2_vdd``
     - 16, 16
     - vss, vdd
     - 2
   * - ``b3_vss``, ``b3_vdd``
     - 8, 8
     - vss, vdd
     - 3
   * - ``b4_vss``, ``b4_vdd``
     - 4, 4
     - vss, vdd
     - 4
   * - ``b5_vss``, ``b5_vdd``
     - 2, 2
     - vss, vdd
     - 5
   * - ``b6_vss``, ``b6_vdd``
     - 1, 1
     - vss, vdd
     - 6
   * - ``b7_vss``
     - 1
     - vss
     - 7
   * - fixed
     - 1
     - vss
     - never; its bottom plate is ``vss``

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal; vdd is the DAC's reference
   * - ``topp``, ``topn``
     - inout
     - the top plates, on TopMetal1
   * - ``cp1_vss`` to ``cp7_vss``, ``cp1_vdd`` to ``cp6_vdd``
     - input
     - the p side's group controls
   * - ``cn1_vss`` to ``cn7_vss``, ``cn1_vdd`` to ``cn6_vdd``
     - input
     - the n side's group controls

Each group's driver is an inverter, so a control drives its bottom plate to vss when high and to vdd when low. A vss half samples with its control high and a vdd half with its control low. The logic therefore drives a vss half's control from the inverted output of its register and a vdd half's control from the register's output, and the registers, cleared while ``clk`` or ``pd`` is high, hold every group in its sampling state through reset and power-down.

Layout
------

Each side is one cell, ``sar8_cdac_side``, drawn as the n side with the axis on its left; the p side is the same cell mirrored about the axis, so the two arrays, their bit lines and their drivers are mirror images. The array is drawn by the library's ``hearthlay.structures.cap_array`` from the unit size and the list of unit counts, and the drivers by ``hearthlay.structures.inverters``.

.. list-table::
   :header-rows: 1

   * - Part
     - Geometry
     - Rule
   * - unit MIM
     - 1.145 um square, the kit's least (``hearthlay.tech.mim_floor``)
     - MIM.a, MIM.f
   * - bottom plate
     - Metal5 0.6 um past the MIM
     - MIM.c
   * - top plate contact
     - one 0.42 um Vmim, 0.36 um inside the MIM, under a TopMetal1 pad 1.64 um square
     - TV1.a, MIM.d, TM1.a, TV1.d
   * - unit pitch
     - 2.585 um across, plates 0.24 um apart; 3.005 um up, room for the tab
     - Mn.e, Mn.b
   * - bit-line drop
     - a Metal5 tab below each plate with a Via4 0.81 um from the MIM, stacked down to the group's line
     - MIM.i of the kit's Magic deck, which its KLayout deck does not hold
   * - bit lines
     - up to six under a column at 0.41 um, alternately Metal3 and Metal2, so that like lines lie 0.82 um apart
     - Mn.a, Mn.b
   * - top plate
     - one TopMetal1 plate, 41.6 by 24.7 um, over the units and the gaps between them, out to the dummies' Metal5
     -
   * - dummy ring
     - 48 units around the array on one Metal5 ring, their TopMetal1 band 1.64 um from the top plate, top and bottom plates joined at the four corners through TopVia1
     - TM1.b, MIM.e

The units are placed by ``hearthlay.structures.centroid_placement`` on 8 rows of 16. Units go in pairs that are images of each other through the array's centre, so the centroid of every group of two or more units lies exactly on the centre. The four single units (``b6_vss``, ``b6_vdd``, ``b7_vss`` and the fixed unit) take the four places around the centre. The pairs of each larger group are spread over the column pairs (c, 15 - c) in proportion to their free places, and within a column pair over its rows, so that each half of bits 1 and 2 has units in all 16 columns and every column holds at most six groups.

.. list-table::
   :header-rows: 1

   * - Group
     - Centroid from the centre, rows, columns
     - um up, um across
   * - every group of two or more units
     - 0, 0
     - 0, 0
   * - ``b6_vss``
     - -0.5, -0.5
     - -1.5025, -1.2925
   * - ``b6_vdd``
     - +0.5, +0.5
     - +1.5025, +1.2925
   * - ``b7_vss``
     - -0.5, +0.5
     - -1.5025, +1.2925
   * - fixed
     - +0.5, -0.5
     - +1.5025, -1.2925

Each unit's bottom plate drops on its tab to its group's line under its column. The lines run down under the dummy ring and end on one Metal4 track a group below the array. The drivers' outputs rise on Metal5 to their tracks, so they never cross a line on its own layer. One TopMetal1 plate covers each side's units and the gaps between them, so every unit sees the same top-plate metal over its bottom plate; at the edges the plate reaches as far as it does between two units, up to the dummies' Metal5, which stands where a neighbour's plate would stand. The dummies, their bands and the fixed unit's bit line are tied to ``vss`` on Metal4 down the axis, where a Metal1 bar also joins the two sides' p rings; a second bar joins their n rings (``vdd``).

The drivers of a side are a row of 13 inverters, the NMOS in one p ring and the PMOS in one n ring above it. Each inverter is a column with its input on Metal2 from below, its sources on Metal2 to their rings, and its output on Metal3 from the NMOS drain past the PMOS drain to the Metal5 riser.

The cell is 99.5 by 48.4 um, 4821.2 um2 (``signoff run``, figure ``sar8_cdac.area_um2``). Each side's array with its dummy ring and tracks is 48.9 by 38.0 um, and its drivers 27.4 by 9.8 um. Magic extracts the cell in 1.6 s (``signoff extract signoff/sar8.toml sar8_cdac``).

Extracted weights
-----------------

``make check-dac`` extracts the cell with ``signoff extract`` and reads the netlist with ``hearthlay.checks.dac``. A group's capacitance to its top plate is its MIMs' value by the kit's cap_cmim model at typical (1.5 fF/um2 and 40 aF/um of perimeter, read from the kit's model files) plus all the wiring between its bit line and the top plate. Its weight is that capacitance over the mean of all switched units on the side. The top plate's parasitic is its wiring to every other net; the fixed unit's MIM is counted apart. The check fails if a weight lies more than 0.1 unit from its count, if the two top plates' parasitics differ by more than 0.4 fF, or if a group's capacitance is more than 30% from its units times the model's unit, the hand calculation, which a factor of 2 or a swapped bit would miss by far.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - To the top plate (fF)
     - Weight
     - Error (units)
     - Over units times 2.1497 fF
   * - ``b1_vss``
     - 32
     - 78.893
     - 32.0148
     - +0.0148
     - 1.147
   * - ``b1_vdd``
     - 32
     - 78.755
     - 31.9591
     - -0.0409
     - 1.145
   * - ``b2_vss``
     - 16
     - 39.479
     - 16.0206
     - +0.0206
     - 1.148
   * - ``b2_vdd``
     - 16
     - 39.374
     - 15.9779
     - -0.0221
     - 1.145
   * - ``b3_vss``
     - 8
     - 19.771
     - 8.0232
     - +0.0232
     - 1.150
   * - ``b3_vdd``
     - 8
     - 19.743
     - 8.0116
     - +0.0116
     - 1.148
   * - ``b4_vss``
     - 4
     - 9.834
     - 3.9908
     - -0.0092
     - 1.144
   * - ``b4_vdd``
     - 4
     - 9.874
     - 4.0069
     - +0.0069
     - 1.148
   * - ``b5_vss``
     - 2
     - 4.921
     - 1.9970
     - -0.0030
     - 1.145
   * - ``b5_vdd``
     - 2
     - 4.917
     - 1.9952
     - -0.0048
     - 1.144
   * - ``b6_vss``
     - 1
     - 2.467
     - 1.0010
     - +0.0010
     - 1.147
   * - ``b6_vdd``
     - 1
     - 2.474
     - 1.0041
     - +0.0041
     - 1.151
   * - ``b7_vss``
     - 1
     - 2.459
     - 0.9979
     - -0.0021
     - 1.144

These are the p side's figures; the n side's are the same to the last digit printed, and the two top plates' parasitics are 19.512 fF each, 0.000 fF apart (``make check-dac``). The extracted unit is 2.4643 fF against the model's 2.1497 fF: the wiring between a unit's bottom plate and the top plate over it adds 14.6%, and every group's capacitance lies between 1.144 and 1.151 times its units' model value. The largest weight error is 0.041 unit, in ``b1_vdd``, against the limit of 0.1. The top plate's parasitic is 6.19% of the array (the switched groups' 312.960 fF and the fixed unit's 2.150 fF), almost all of it to the dummies' Metal5 and TopMetal1 around the plate. The DAC alone therefore has an array gain of 315.11 / 334.62 = 0.942 at typical, against the 0.95 that the switching list assumes for its common modes; the difference moves the eighth decision's common mode by 0.04 mV. The core adds the comparator's inputs and the sampling switches to the parasitic.

The weights are extracted once, at nominal wiring. A corner scales every MIM alike and leaves the ratios, and mismatch between units is the ``loop`` bench's, which is not built yet.

Wiring per net
~~~~~~~~~~~~~~

The device column holds the MIMs' model values, counted on both plates, and the driver drains' own capacitance from the kit model in the sampling state at typical; the wiring column holds every extracted capacitance on the net, couplings counted on both nets (``make studies``, ``benches/studies/wiring.py`` on ``make check-dac``'s netlist). The n side's nets carry the same figures as the p side's.

.. list-table::
   :header-rows: 1

   * - Net
     - Devices (fF)
     - Wiring (fF)
     - Wiring / devices
   * - ``topp``, ``topn``
     - 275.17
     - 59.46
     - 0.22
   * - ``bpp1_vss``
     - 70.49
     - 124.22
     - 1.76
   * - ``bpp1_vdd``
     - 70.43
     - 144.72
     - 2.05
   * - ``bpp2_vss``
     - 35.35
     - 98.43
     - 2.78
   * - ``bpp2_vdd``
     - 35.36
     - 102.78
     - 2.91
   * - ``bpp3_vss``
     - 17.94
     - 57.43
     - 3.20
   * - ``bpp3_vdd``
     - 17.95
     - 56.62
     - 3.15
   * - ``bpp4_vss``
     - 9.28
     - 35.87
     - 3.86
   * - ``bpp4_vdd``
     - 9.35
     - 30.22
     - 3.23
   * - ``bpp5_vss``
     - 4.99
     - 17.85
     - 3.58
   * - ``bpp5_vdd``
     - 5.05
     - 16.63
     - 3.29
   * - ``bpp6_vss``
     - 2.84
     - 10.66
     - 3.76
   * - ``bpp6_vdd``
     - 2.90
     - 11.01
     - 3.79
   * - ``bpp7_vss``
     - 2.84
     - 9.14
     - 3.22

The top plate's wiring is 39.95 fF to the bit lines, which belongs to the weights, and 19.51 fF of parasitic. A bit line's wiring is mostly coupling to the other bit lines: the lines under a column and the bottom plates of neighbouring units lie at minimum space. ``bpp1_vss`` and ``bpp1_vdd`` couple by 38.9 fF. An earlier drawing of this cell with every line on Metal3, like lines 0.41 um apart, gave the MSB halves 170 fF and 206 fF of coupling to other nets in its extraction; alternating Metal3 and Metal2 brought that to 114 fF and 135 fF. The coupling costs no accuracy, since every bit line is held by its driver, but it loads the drivers and draws supply charge (design review, row S14).

Drivers
-------

A vss half switches up through its PMOS and a vdd half down through its NMOS; the other device only holds the plate. Each step must settle to LSB/4 within the DAC's share of the loop's budget at slow_hot. The DAC settles while the comparator resets, so its share is the reset time of the comparator's sizing, 3.925 ns: the loop's 5.625 ns a bit less 1.7 ns of Tr + Tf (Comparator sizing, Reset switches). The sizes are in ``sar8/sizes.toml`` (``[cdac.driver]``), by group.

Hand calculation
~~~~~~~~~~~~~~~~

A step of group k moves the top plate by vdd C_k / C_T, and the error left must fall below a quarter of the differential LSB, vdd g / 128, with the array gain g = C_array / C_T. That takes N = ln(4 n_k) time constants, n_k the group's units. The driver sees the group's capacitance in series with the rest of the top plate, C_k (1 - C_k / C_T), and the bit line's own capacitance to everything else, C_bl, which the other drivers hold. C_k takes the MIMs 10% up at wcs and the extracted wiring; C_T is 334.62 fF. A device switching the full swing is taken as R_eq = 0.75 vdd / Idsat; at slow_hot a 1/0.13 um NMOS gives 3.736 kOhm um and a PMOS 6.678 kOhm um, and in the linear region 1.137 and 2.914 kOhm um (``make studies``, ``benches/studies/dac_drive.py``). The time to settle is t = N R_eq (C_k (1 - C_k / C_T) + C_bl).

A switching bit line also kicks the lines it couples to, and each of them disturbs the top plate through its own group until its holding device pulls it back. The largest such coupling is between the MSB's halves: when ``b1_vss`` rises, ``b1_vdd`` is kicked up by vdd 38.9 / 198.5 = 212 mV, which moves the top plate by 54.2 mV, and its PMOS must bring that under LSB/4 (2.0 mV at slow_hot), ln(54.2 / 2.0) = 3.3 of its time constant R_lin C. With the least PMOS, 0.6 um, that is 0.964 ns and 3.18 ns in all; at 1.2 um, 1.59 ns. The other way, ``b1_vss`` is kicked down by 236 mV, 60.6 mV at the top plate, and its NMOS at 0.6 um settles it in 1.15 ns (2.30 ns at 0.3 um). The MSB's holding devices are therefore doubled.

.. list-table::
   :header-rows: 1

   * - Group
     - C_k (fF)
     - C_bl (fF)
     - Load (fF)
     - N
     - Switching device (um)
     - Hand (ns)
     - Study (ns)
   * - ``b1_vss``
     - 85.77
     - 114.12
     - 177.90
     - 4.85
     - PMOS 2.4
     - 2.40
     - 1.863
   * - ``b1_vdd``
     - 85.63
     - 134.76
     - 198.48
     - 4.85
     - NMOS 1.0
     - 3.60
     - 2.162
   * - ``b2_vss``
     - 42.92
     - 93.35
     - 130.76
     - 4.16
     - PMOS 1.4
     - 2.59
     - 1.752
   * - ``b2_vdd``
     - 42.81
     - 97.80
     - 135.14
     - 4.16
     - NMOS 0.6
     - 3.50
     - 1.333
   * - ``b3_vss``
     - 21.49
     - 54.86
     - 74.97
     - 3.47
     - PMOS 0.7
     - 2.48
     - 1.033
   * - ``b3_vdd``
     - 21.46
     - 54.07
     - 74.16
     - 3.47
     - NMOS 0.3
     - 3.20
     - 1.462
   * - ``b4_vss``
     - 10.69
     - 34.63
     - 44.98
     - 2.77
     - PMOS 0.6
     - 1.39
     - 0.797
   * - ``b4_vdd``
     - 10.73
     - 28.95
     - 39.34
     - 2.77
     - NMOS 0.3
     - 1.36
     - 0.557
   * - ``b5_vss``, ``b5_vdd``
     - 5.35
     - 17.23, 16.01
     - 22.50, 21.27
     - 2.08
     - PMOS 0.6, NMOS 0.3
     - 0.52, 0.55
     - 0.487, 0.512
   * - ``b6_vss``, ``b6_vdd``, ``b7_vss``
     - 2.68
     - 8.83 to 10.68
     - 11.48 to 13.35
     - 1.39
     - PMOS 0.6, NMOS 0.3
     - 0.18 to 0.23
     - 0.267 to 0.317

Every group but the MSB's halves and ``b2_vss`` runs at the generator's least device (0.3 um NMOS, 0.6 um PMOS), and the hand calculation leaves every group within the 3.925 ns.

Settling study
~~~~~~~~~~~~~~

``benches/studies/dac_settle.py`` (``make studies``) simulates the extracted cell of ``make check-dac`` with the kit's slow_hot models. Both sides start in the sampling state with the top plates at vdd/2 through ideal switches, which open at 1 ns. The p side's controls then switch one group every 20 ns, in the order of the list, with 100 ps edges. The settling time runs from the control's mid-edge to the last moment the top plate lies more than LSB/4 from its value at the end of the group's window, and the LSB comes from the steps themselves. The steps come out at the model's ratios: 255.71 mV for ``b1_vss`` against 255.60 mV from the gain, 7.97 mV for ``b7_vss`` against 7.99 mV, every sign as the list gives it, and an array gain of 0.9467 (the MIMs are 10% larger at wcs).

The slowest step is ``b1_vdd`` at 2.162 ns, against 3.925 ns; ``b1_vss`` takes 1.863 ns. At ss, -40 C, 1.08 V the slowest is 1.932 ns and at typical 1.367 ns (the study with ``--corner ss_cold`` and ``--corner typical``). The hand calculation lies above the study for every group of four or more units, by 1.3 to 2.6 times, because the settling ends in the linear region, where the device's resistance is a third to a half of R_eq. For the single units the 100 ps control edge is most of the time. The same study on the cell with the MSB's holding devices at their least (0.3 um NMOS, 0.6 um PMOS) gave 3.083 ns for ``b1_vss``, where the hand calculation of the kick on ``b1_vdd`` gives 3.18 ns.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``msb_unit_deleted``
     - the p side loses the MIM and Vmim of one unit of ``b1_vss`` (``tests/faults/msb_unit_deleted.patch``)
     - ``lvs``: ``XCPB1VSS`` has 40.642 um2 in the layout against 41.953 um2 in the schematic. Its second entry, on ``spec:dnl_mc``, comes with the ``loop`` bench.
   * - ``bottom_plates_shorted``
     - a Metal4 bar joins the tracks of ``b1_vss`` and ``b1_vdd`` on both sides (``tests/faults/bottom_plates_shorted.patch``)
     - ``lvs``: 26 cap_cmim groups in the layout against 28 in the schematic
