Sampling switches and core
==========================

``sar8_core`` is the analog half of the ADC: the capacitor DAC ``sar8_cdac``, the sampling switches ``sar8_sample`` and the comparator ``sar8_comparator``, placed and wired by ``sar8.core``. The inputs are sampled onto the two top plates while ``clk`` is high, and the comparator compares the plates while the logic switches the DAC's groups through their controls. The core is drawn with the plain sampling cell. ``sar8_sample_boot`` is not drawn yet, so ``python3 -m sar8.build sar8_core --switch boot`` is refused with that reason.

Sampling switches
-----------------

``sar8_sample`` holds one transmission gate a side, from ``vinp`` to ``topp`` and from ``vinn`` to ``topn``. Each gate conducts while ``clk`` is high and ``pd`` low. Its NMOS gate is the nor of the inverted clock and ``pd``, and an inverter drives the PMOS gate from it. Each side has its own clock inverter, nor gate and driver, so the two sides are mirror images and share only ``clk`` and ``pd``. The switch and its driver are the library's ``hearthlay.structures.switch_units``. When ``clk`` falls, the nor's NMOS opens the switch's NMOS first and the driver opens the PMOS one gate later.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - rails; every NMOS body on ``vss``, every PMOS body on ``vdd``
   * - ``clk``
     - input
     - samples while high
   * - ``pd``
     - input
     - opens both gates while high
   * - ``vinp``, ``vinn``
     - input
     - differential input
   * - ``topp``, ``topn``
     - inout
     - the DAC's top plates

.. list-table::
   :header-rows: 1

   * - Device (each side)
     - W / L (um)
     - Fingers
   * - switch NMOS
     - 1.2 / 0.13
     - 1
   * - switch PMOS
     - 2.4 / 0.13
     - 2
   * - driver NMOS, PMOS
     - 0.3, 0.6 / 0.13
     - 1
   * - nor NMOS (two, in parallel)
     - 0.3 / 0.13
     - 1
   * - nor PMOS (two, in series)
     - 1.2 / 0.13
     - 1
   * - clock inverter NMOS, PMOS
     - 0.3, 0.6 / 0.13
     - 1

Sizing
~~~~~~

The switch's size comes from the calculation below until the sizing method's sampling step exists. A top plate must settle within LSB/2 of the input in the 50 ns sample at slow_hot, starting from the opposite full scale. The differential error left after a time t is 2 vdd g e^(-t/tau) against LSB/2 = vdd g / 256, so the plate needs ln 512 = 6.24 time constants. Half of the sample is given to it, to leave room for the gate's edges and the large step, so tau must be at most 4.0 ns. Each plate carries 380 fF at slow_hot: the MIMs 10% up at wcs (302.7 fF), their wiring and the plate's parasitic (71.2 fF) and the devices on the plate (6.6 fF), figures of the extracted core below. The gate may therefore have at most 10.5 kOhm.

A transmission gate is weakest with both ends at mid-supply. There the kit's model gives a 1 um wide, 0.13 um long NMOS 26.60 kOhm um and a PMOS 39.60 kOhm um at slow_hot (``make studies``, ``benches/studies/switch_resistance.py``). A 1.2 um NMOS beside a 2.4 um PMOS gives 9.46 kOhm, tau = 3.59 ns, and LSB/2 after 22.4 ns. The driver, the nor gate and the clock inverter are of the least width, with the nor's series PMOS at four times the NMOS.

At ss, -40 C and 1.08 V the same devices give 238.24 and 553.87 kOhm um, the gate 106.72 kOhm and tau 40.55 ns, so the linear estimate needs 253 ns. The gate is stronger over most of a large step than at mid-supply, and the settling study below measures how far it gets.

Layout
~~~~~~

The cell is a ``hearthlay.symmetric.SymmetricBlock`` of two rows, the NMOS in a p ring and the PMOS above in an n ring, the p side's devices left of the axis and the n side's their mirror image. From the axis outward each row holds the clock inverter's device, the two nor devices, the driver's and the switch's. Every net runs on one Metal2 track in the channel between the rings. The input's track is the lowest and the top plate's the highest, and the switch's gate column lies between its drain and source columns, since a moving input couples onto the held plate. With the drain and source columns side by side and the tracks adjacent, the extracted coupling from ``vinp`` to ``topp`` was 1.89 fF. In the cell as drawn it is 0.64 fF, and 0.71 fF in the extracted core (design review, row S31). The cell is 24.0 by 13.2 um, 316.23 um2 (``signoff run``, figure ``sar8_sample.area_um2``).

The wiring table is ``make studies`` (``benches/studies/wiring.py`` on the ``signoff extract`` netlist of ``sar8_sample``, devices at the sampling state at typical). The n side's nets carry the same figures as the p side's.

.. list-table::
   :header-rows: 1

   * - net
     - devices (fF)
     - wiring (fF)
     - wiring / devices
   * - ``vinp``
     - 2.93
     - 4.07
     - 1.39
   * - ``vinn``
     - 2.93
     - 4.07
     - 1.39
   * - ``topp``
     - 2.59
     - 3.02
     - 1.17
   * - ``topn``
     - 2.59
     - 3.02
     - 1.17
   * - ``clk``
     - 1.72
     - 6.31
     - 3.67
   * - ``pd``
     - 3.04
     - 9.65
     - 3.17
   * - ``gatep``
     - 3.91
     - 9.88
     - 2.53
   * - ``gaten``
     - 3.91
     - 9.88
     - 2.53
   * - ``gatebp``
     - 2.96
     - 4.51
     - 1.52
   * - ``gatebn``
     - 2.96
     - 4.51
     - 1.52
   * - ``clkbp``
     - 2.21
     - 5.77
     - 2.61
   * - ``clkbn``
     - 2.21
     - 5.77
     - 2.61

Core
----

The DAC lies at the bottom with its drivers below the arrays and its top plates at the arrays' upper edge near the axis. ``sar8_sample`` sits 1.5 um above it on the axis and the comparator 1.5 um above that, so the top plates, the switches' plate terminals and the comparator's inputs lie on one short path on each side. The placed cells lose their own labels, and the core's top cell names every port.

Each side's top plate leaves its array on TopMetal2, since the dummies' TopMetal1 band closes a ring round the plate. A TopVia2 on the plate 1.64 um inside its upper edge, 14.6 um from the axis, takes a 2 um TopMetal2 riser up across the band to two via stacks beside the cells: one on the switch's plate track, extended outward on Metal2, and one on the comparator's input track (``inp`` on the p side), extended the same way. The two sides' risers, stacks and extensions are mirror images.

The supplies come up the DAC's axis between the two arrays, ``vdd`` on Metal3 from the drivers' n-ring bar and ``vss`` on Metal4 from the p-ring bar, the dummies' tie already on it. Above the DAC a bar of each crosses to two straps beside the cells, ``vdd`` on Metal3 under ``vss`` on Metal4, and each strap is tied to the side of every ring of its net: the switches' p and n rings, the comparator's tail ring (its other p rings are tied to it inside the cell) and its n ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - pins on the DAC's ring bars at the axis
   * - ``vinp``, ``vinn``
     - input
     - differential input, on the switches' input tracks
   * - ``clk``
     - input
     - samples while high
   * - ``pd``
     - input
     - opens the sampling switches while high
   * - ``ck``
     - input
     - the comparator's clock: reset while low, decides while high
   * - ``cp1_vss`` to ``cn7_vss``
     - input
     - each switched group's control on each side, from the switching list, on the DAC's driver inputs; high drives the bottom plate to ``vss``
   * - ``outp``, ``outn``
     - output
     - the comparator's outputs; ``outp`` rises when ``topp`` is higher

The core is 99.5 by 94.6 um, 9416.0 um2 (``signoff run``, figure ``sar8_core.area_um2``), and signoff's drc, lvs and pex pass on it. LVS compares the flattened core, all 149 devices of its three cells, with the schematic that xschem netlists from ``xschem/sar8_core.sch``, which places the three cells' symbols.

Extracted top plates and weights
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-core`` extracts the core with ``signoff extract`` and reads the netlist with ``hearthlay.checks.dac``, as ``make check-dac`` does for the DAC alone. The check fails if a weight lies more than 0.1 unit from its count or the two top plates' parasitics differ by more than 0.4 fF. The p side's figures follow; the n side's are the same to the last digit printed.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - To the top plate (fF)
     - Weight (units)
     - Error (units)
   * - ``b1_vss``
     - 32
     - 78.893
     - 32.0148
     - +0.0148
   * - ``b1_vdd``
     - 32
     - 78.755
     - 31.9591
     - -0.0409
   * - ``b2_vss``
     - 16
     - 39.479
     - 16.0206
     - +0.0206
   * - ``b2_vdd``
     - 16
     - 39.374
     - 15.9779
     - -0.0221
   * - ``b3_vss``
     - 8
     - 19.771
     - 8.0232
     - +0.0232
   * - ``b3_vdd``
     - 8
     - 19.743
     - 8.0116
     - +0.0116
   * - ``b4_vss``
     - 4
     - 9.834
     - 3.9908
     - -0.0092
   * - ``b4_vdd``
     - 4
     - 9.874
     - 4.0070
     - +0.0070
   * - ``b5_vss``
     - 2
     - 4.921
     - 1.9970
     - -0.0030
   * - ``b5_vdd``
     - 2
     - 4.917
     - 1.9952
     - -0.0048
   * - ``b6_vss``
     - 1
     - 2.467
     - 1.0010
     - +0.0010
   * - ``b6_vdd``
     - 1
     - 2.474
     - 1.0041
     - +0.0041
   * - ``b7_vss``
     - 1
     - 2.459
     - 0.9979
     - -0.0021

The two top plates' parasitics are 31.251 fF each, 0.000 fF apart, against 19.512 fF in the DAC alone. The riser, the stacks and the two Metal2 extensions add 11.74 fF of wiring to each plate, most of it to ``vss`` (25.51 fF in all, against about 19 fF in the DAC). The largest weight error is still 0.041 unit, in ``b1_vdd``. The devices on each plate add 6.65 fF at the sampling state at typical, the switch's drains and the comparator's input gate, so a plate carries 353.0 fF in all and the array gain at typical is (312.960 + 2.150) / 353.0 = 0.893, against 0.942 in the DAC alone and the 0.95 that the switching list assumes for its common modes. The difference moves the eighth decision's common mode by 0.3 mV.

Wiring
~~~~~~

The device column holds the MIMs' model values and the device terminals on the net at typical, with the switches sampling mid-supply and the comparator in reset; the wiring column holds every extracted capacitance on the net, couplings counted on both nets (``make studies``, ``benches/studies/wiring.py`` on ``make check-core``'s netlist). A top plate's wiring holds its 39.95 fF to the bit lines, which belongs to the weights, and its 31.25 fF of parasitic.

.. list-table::
   :header-rows: 1

   * - net
     - devices (fF)
     - wiring (fF)
     - wiring / devices
   * - ``topp``
     - 281.81
     - 71.19
     - 0.25
   * - ``topn``
     - 281.81
     - 71.19
     - 0.25
   * - ``vinp``
     - 2.93
     - 4.16
     - 1.42
   * - ``vinn``
     - 2.93
     - 4.16
     - 1.42
   * - ``clk``
     - 1.72
     - 6.35
     - 3.70
   * - ``pd``
     - 3.04
     - 9.72
     - 3.19
   * - ``ck``
     - 36.75
     - 20.12
     - 0.55
   * - ``outp``
     - 3.14
     - 7.69
     - 2.45
   * - ``outn``
     - 3.14
     - 7.72
     - 2.46

Settling from opposite full scale
---------------------------------

``benches/studies/core_settle.py`` (``make studies``) runs the extracted core from the kit's models alone. The inputs sit at negative full scale, plus and minus vdd g / 2 about vdd/2 with the list's gain of 0.95, while ``clk`` is high and then low, so the plates hold that sample. At the start of the next 50 ns sample the inputs step to the test input, and 2 ns after ``clk`` falls the study reads each plate against its input. The comparator is held in reset and every group in its sampling state. The test inputs are the slowest input of run ``sizing-ce1846de8f`` (177.7148 mV, which ``convert`` will apply) and 0.5 mV, just above mid-scale, where the gate is weakest. The differential LSB is vdd g / 128, 8.016 mV at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (mV)
     - ``topp`` error (mV)
     - ``topn`` error (mV)
     - Differential error (LSB)
   * - slow_hot
     - 177.715
     - -0.137
     - -0.661
     - +0.0654
   * - slow_hot
     - 0.5
     - -0.449
     - -0.451
     - +0.0001
   * - ss, -40 C, 1.08 V
     - 177.715
     - -1.308
     - -0.071
     - -0.1543
   * - ss, -40 C, 1.08 V
     - 0.5
     - -18.350
     - +19.153
     - -4.6787

At slow_hot the plain gate settles with room to spare, as the hand calculation says. At ss, -40 C and 1.08 V it misses LSB/2 by far when the sample ends near mid-scale, where both of its devices are weakest: each plate still lies about 19 mV short of its input. Near mid-scale the sample ends more than LSB/2 short in every conversion and not only after full scale, so with the plain gate the converter also fails steady conversion at this crossing. The same gate on two ideal 353 fF plates, its gates driven by ideal clocks, leaves -4.220 LSB (``make studies``, ``benches/studies/sample_gate_settle.sp``), 10% less than the extracted core, which adds its clock gate's delay and the plates' real wiring. The plain gate therefore cannot be the switch of the signed-off ADC at the cold crossing, and ``sar8_sample_boot`` becomes that switch (Crossings). The plain gate stays as the variant that CI runs until the bootstrapped cell is drawn, and ``hearthlay:review:settle_from_full_scale`` stays listed.

The errors of the two plates at 177.715 mV are unequal at both corners. At 0.5 mV the p plate is the one that rises toward mid-supply and the n plate falls to it, and the gate pulls the falling plate through its PMOS about as well as the rising one through its NMOS, so the differential error is twice a plate's.
