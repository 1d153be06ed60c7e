Library
=======

hearthlay draws every device of a block itself with klayout.db. Each value of a shape is read from the kit by ``hearthlay.tech``: the layer map from the KLayout layer properties, the rules from the KLayout rule file, and the one rule that file lacks (the Via4 to MIM space, MIM.i) from the Magic DRC deck. A size that the kit's deck would refuse is refused by the generator with the value, the device and the rule named. Every generator has an xschem symbol and schematic written by ``hearthlay.xschem``, and a SPICE subcircuit in ``hearthlay.netlist`` with the same ports. The library imports no block: ``sar8.views`` hands the library's primitives and the sar8 cells to ``hearthlay.xschem.write_all`` together, and a cell that places other handed cells, such as ``sar8_core``, is drawn with their symbols, so that xschem netlists the whole hierarchy and ``sar8.views netlist`` checks every level against its subcircuit.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Function
     - Draws
     - Terminals
   * - ``devices.mos``
     - sg13_lv_nmos or sg13_lv_pmos, vertical gates, sources joined below, drains above, gates joined by a bar at the bottom
     - ``d``, ``g``, ``s`` (Metal1 straps)
   * - ``devices.mos(..., short=True)``
     - one finger whose gate narrows below the channel to one contact, for long gates
     - ``d``, ``g``, ``s``
   * - ``devices.tap``
     - ptap (P+ Activ in pSD) or ntap (Activ in NWell), contacts and Metal1
     - ``t``
   * - ``devices.cap_cmim``
     - MIM on a Metal5 bottom plate with a Vmim array and a TopMetal1 top plate
     - ``top``, ``bottom``

A finger narrower than a contact with its enclosure (Cnt.a with Cnt.c on both sides, 0.3 um) is drawn as a dog bone. The channel keeps its width down to Act.a, and the Activ widens round each source and drain contact. The widened Activ must keep Gat.d from the gate, so the contacts of a dog bone sit Gat.d + Cnt.c (0.14 um) from the gate instead of Cnt.f (0.11 um). LVS reads the channel width, so a 0.15 um finger extracts as w = 0.15 um.

Floors
~~~~~~

.. list-table::
   :header-rows: 1

   * - Generator
     - Refused below
     - Rule
   * - every MOS finger
     - 0.15 um wide
     - Act.a
   * - every MOS gate
     - 0.13 um long
     - Gat.a1, Gat.a2
   * - short-gate device
     - 0.3 um long, the neck of Cnt.a with Cnt.d each side, which would lie beside the channel
     - Gat.d, Cnt.f
   * - ptap and ntap
     - 0.3 um a side, or 0.122 um2 of Activ
     - Cnt.a with Cnt.c, Act.d
   * - ptap
     - 0.25 um2 of pSD, which extends 0.03 um round the Activ
     - pSD.k, pSD.c1
   * - guard ring, inside
     - 0.21 um a side, or 0.15 um2
     - Act.b, Act.e
   * - p guard ring, inside
     - an opening in its pSD (the inside less 0.03 um each side) narrower than 0.31 um or under 0.25 um2
     - pSD.b, pSD.l

The least squares are therefore a ptap of 0.44 um, an ntap of 0.35 um, an n ring of 0.39 um inside and a p ring of 0.56 um inside. A p ring whose inside is narrower than 0.37 um fails pSD.b however long it is, because the pSD loop's opening becomes a notch under the pSD space. The gallery draws every floor and the next size past it is refused (``tests/test_floors.py``, ``tests/test_gallery.py``).

Structures
----------

.. list-table::
   :header-rows: 1

   * - Function
     - Draws
     - Ports
   * - ``structures.ring``
     - a closed guard ring of tap Activ and Metal1 round a given inside, p on the substrate or n in an NWell
     - the ring's Metal1
   * - ``structures.single``
     - one device in its own guard ring, routed by the row router
     - ``d g s b``
   * - ``structures.pair``
     - a matched pair in its own guard ring, common centroid (ABBA) or interdigitated (ABAB)
     - ``da db ga gb s b``
   * - ``structures.mirror``
     - a current mirror in its own guard ring
     - ``g d1`` … ``dn s b``
   * - ``structures.mirror_side``
     - one side of a current mirror for a row of the symmetric block, from the axis outward, every group's count even
     - the units' nets
   * - ``symmetric.SymmetricBlock``
     - rows mirrored about a vertical axis, each in its own guard ring, with a centre row on the axis, for differential blocks
     - as given
   * - ``structures.cap_array``
     - unit cap_cmims in common centroid, in a ring of shorted dummies (Capacitor DAC, Array)
     - the group lines and the top plate
   * - ``structures.inverters``
     - a bank of inverters, NMOS in a p ring below and PMOS in an n ring above
     - inputs on Metal2, outputs on Metal5
   * - ``structures.switch``
     - a transmission gate and the inverter that drives its PMOS, NMOS in a p ring below and PMOS in an n ring above, routed by the row router
     - ``a b en vdd vss``

Current mirror
~~~~~~~~~~~~~~

``structures.mirror(layout, kind, w, l, counts, fingers=1)`` places a diode-connected group and one or more outputs in one row, each a count of equal units of width ``w`` sharing gate and source. ``counts`` lists the diode's units first, so ``[1, 4]`` is a 1:4 mirror and ``[1, 1, 2]`` a 1:1:2 one, and the ratio of each output is its count over the diode's. A dummy unit at each end has its drain, gate and source on ``s``, so it is off and LVS drops it. Port ``g`` is the diode's drain and every gate, ``d1`` to ``dn`` are the outputs' drains, and ``b`` is the ring.

The order along the row starts from image pairs through the row's centre. A group of even count then has its centroid on the centre. The single unit left by an odd group goes to the centre on an odd row (the diode's first) or to the innermost free pair. The pairs are dealt outward so that every group reaches along the row. A branch-and-bound search over the row then replaces this order wherever another has a smaller largest distance between an output's centroid and the diode's, and then a smaller sum. Three odd groups of three or more units can share the centre that way. The search stops after 200000 nodes and reports whether it finished. It finishes on every count list of the tests, and matches an exhaustive search over every count list of two or three groups and up to seven units (``tests/test_mirror.py``).

.. list-table::
   :header-rows: 1

   * - Counts
     - Order (D diode, A, B outputs)
     - Output centroid less the diode's (unit pitches)
   * - 1:1
     - D A
     - 1
   * - 1:3
     - A D A A
     - 0.67
   * - 1:4
     - A A D A A
     - 0
   * - 1:1:2
     - B D A B
     - 1 and 0.5
   * - 1:3:3
     - A B B D A A B
     - 0 and 0

``structures.mirror_side`` draws the same order inside a symmetric block. It cuts the row at its centre, keeps the side from the axis outward, merges each run of one group's units into one device of as many fingers, and ends the side with a dummy. Every count must be even, so that the other side is the image. For counts 2:8 the side is the diode's unit, then the four units of the source in one device of four fingers, then the dummy.

Transmission gate
~~~~~~~~~~~~~~~~~

``structures.switch(layout, sizes, name=None)`` draws a transmission gate from ``a`` to ``b`` that conducts while ``en`` is high, with an inverter that drives the PMOS gate from ``en`` on the internal net ``enb``. ``sizes`` gives each of the four roles, ``n`` and ``p`` for the gate and ``driver_n`` and ``driver_p`` for the inverter, its ``w`` (total, in um), ``l`` and ``fingers``. A missing or unknown role, a garbled size, a finger under Act.a, a gate under the kit's least length (Gat.a1, Gat.a2) and a count of fingers under one are refused with the role and the value named. The NMOS row lies in a p ring on ``vss`` below the PMOS row in an n ring on ``vdd``, the driver on the left of each, and the row router joins them. Every device's columns run drain, gate, source, so the gate's column lies between ``b`` and ``a``. ``a`` and ``b`` take the first and the last track of each channel and the innermost and outermost trunks, and each channel's rail lies between the gate lines and ``b``, so the held node of a sampling switch belongs on ``b``. The function returns the canvas, the router's block, the checked sizes and both rows' units.

``netlist.switch_subckt(sizes, name=None)`` lists the same four devices, MNS and MPS for the gate and MND and MPD for the inverter, with the NMOS bodies on ``vss`` and the PMOS bodies on ``vdd``. The default name of both carries every size, for example ``switch_n1200x130_p2400x130f2_dn300x130_dp600x130``, which is the primitive in ``hearthlay.xschem``. Its symbol draws ``b`` as an output, because the port is on drains only.

.. list-table::
   :header-rows: 1

   * - Port
     - Connects
   * - ``a``
     - sources of MNS and MPS
   * - ``b``
     - drains of MNS and MPS
   * - ``en``
     - gates of MNS, MND and MPD
   * - ``vdd``
     - source of MPD, the n ring and the PMOS bodies
   * - ``vss``
     - source of MND, the p ring and the NMOS bodies

The typical case (``lib_switch_typical``: n 1.2/0.13 um, p 2.4/0.13 um in 2 fingers, driver 0.3 and 0.6 um) was extracted by ``signoff extract signoff/library.toml lib_switch_typical --out build/switch/signoff --to build/switch/extracted``. Its wiring capacitance from ``b`` to each other net is listed below, and the 0.75 fF to ``a`` is the feedthrough of the open switch.

.. list-table::
   :header-rows: 1

   * - from ``b`` to
     - wiring (fF)
   * - ``a``
     - 0.75
   * - ``en``
     - 0.56
   * - ``enb``
     - 0.89
   * - ``vdd``
     - 1.67
   * - ``vss``
     - 2.41

Gallery
-------

``signoff/library.toml`` signs off every primitive of the library at its least legal size, a typical size and a large one: nmos, pmos, short-gate nmos and pmos, ptap, ntap, both rings, both pair styles, the mirror, the symmetric block and the transmission gate. Taps and rings also have a narrow case, a rectangle with one side at its floor, and the mirror a 1:1:2 case. The symmetric block also has a 2:8 mirror split over its two sides, and two PMOS rows stacked in n rings with no track between them. Each case is a cell of its own, written by ``python3 -m hearthlay.gallery build`` (``make gallery``) with its ports labelled and its schematic from ``hearthlay.netlist``. The configuration is written by ``python3 -m hearthlay.gallery config`` and ``make gallery`` fails if the committed one differs. It is of kind ``cells`` with every cell a block (``row = false``), because the analog LVS finds no device in a tap or a bare ring. The cells have no LEF, Liberty or Verilog view, so the gallery is run through drc and lvs alone:

    signoff run signoff/library.toml --only drc,lvs

In the run of this landing, all 46 cases passed drc (46 of 46 items, 8 s) and lvs (92 of 92 items, 3 s), and signoff reported the run as PARTIAL because the other checks were not run. ``make check-rings`` runs the project's ring check on the gallery's cells too, all but the taps, which have no ring, and the bare rings, which hold no device.

Mirror figures
--------------

The typical mirror case, 1:4 of 0.15/1 um nmos units, is extracted by ``signoff extract`` and simulated by ``benches/studies/mirror.py`` with the diode fed 0.3 uA and the output held at vdd/2 (0.6 V), at typical, 27 C. The same run is repeated in 40 samples of the kit's mismatch (``mos_tt_mismatch``, seeds 1 to 40). ``make check-mirror`` runs it in CI and fails unless the samples' standard deviation of the ratio lies within a factor of 1.5 of the hand calculation. The figures below are from ``make check-mirror`` on this landing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - diode's v(g)
     - 0.327 V
   * - gm/Id of the diode, from a 1% step of its current
     - 14.57 /V
   * - ratio error without mismatch, output current over four times the diode's, less 1
     - +8.234%
   * - the same with the output held at v(g), 0.327 V (``--vout 0.327``)
     - -0.009%
   * - mean ratio error, 40 samples
     - +9.522%
   * - standard deviation of the ratio, 40 samples
     - 16.536%
   * - worst sample
     - sample 24, +40.775%
   * - Pelgrom hand calculation
     - 16.739%
   * - measured over hand
     - 0.988

The error without mismatch is the output's 0.27 V more of drain voltage than the diode's, because it vanishes when the two drains are at the same voltage. Extraction and placement add nothing measurable to it.

The hand calculation takes the kit's per-device deviations from ``sg13g2_moslv_mismatch.lib``: a threshold shift of 3.9 mV um over sqrt(W L), a mobility factor of 0.5% um over sqrt(W L), and drawn width and length deviations of 4 nm and 2 nm. Each unit's current then moves by

    sigma_I/I = sqrt((gm/Id sigma_Vt)^2 + sigma_mu^2 + (sigma_W / W)^2 + (sigma_L / L)^2)

and the ratio averages the diode's units and the output's, so sigma_ratio = sigma_I/I sqrt(1/1 + 1/4). For 0.15/1 um units the terms are 14.67% (10.07 mV at 14.57 /V), 1.29%, 2.67% and 0.20%, which give 14.97% a unit and 16.74% for the ratio. The threshold dominates, so at this current only a larger unit area narrows the spread. A current mirrored from 0.3 uA through these units spreads by about 17% from mismatch alone.

Wiring of the mirror
~~~~~~~~~~~~~~~~~~~~

From the same extracted netlist, ``benches/studies/wiring.py`` (``make studies``) with the diode's gate at 0.327 V and the output at 0.6 V, typical:

.. list-table::
   :header-rows: 1

   * - net
     - devices (fF)
     - wiring (fF)
     - wiring / devices
   * - ``g``
     - 5.51
     - 16.88
     - 3.06
   * - ``d1``
     - 0.75
     - 8.29
     - 11.09
   * - ``s``
     - 12.69
     - 13.95
     - 1.10

The row router gives every terminal its own column and track, so the wiring outweighs the small units' own capacitance. On ``g`` it adds to the bias node's capacitance, which a mirror fed from a weak reference wants anyway. On ``d1`` it is load on whatever the output drives.
