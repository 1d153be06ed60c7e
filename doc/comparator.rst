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

Layout
------

The layout is drawn by ``sar8.comparator.layout`` with the library's mirror block (``hearthlay.symmetric``). Every device on the p side has its mirror image on the n side about a vertical axis, with each net replaced by its partner (``dip`` and ``din``, ``inp`` and ``inn``, ``outp`` and ``outn``), so that like nets see the same wiring. Four rows are stacked, each in its own guard ring:

.. list-table::
   :header-rows: 1

   * - Row, bottom up
     - Ring
     - Devices, from the axis outward on each side
   * - tail
     - p+, ``vss``
     - the tail's four fingers, one finger a line, stacked on the axis
   * - pair
     - p+, ``vss`` (``ring_p_pair``)
     - the two units of MINP on the left, of MINN on the right
   * - latch, NMOS
     - p+, ``vss``
     - MLNP, MSP, half of MCN
   * - latch, PMOS, drains down
     - n+, ``vdd``
     - MLPP, half of MLT, half of MCP, MRP

The self-symmetric devices of the latch rows (MCN, MCP and MLT) are drawn as two halves, one on each side. LVS merges the halves, as it merges the pair's units. The PMOS row is flipped so that its drains face the NMOS latch row, and every output and latch node lies in the one channel between the two rows. Each terminal is taken on Metal3 to a Metal2 track in the channel above or below its row, or on Metal2 straight to its ring when its net is the ring's. A net and its partner on opposite sides share one track. ``outp`` and ``outn`` cross the axis, because each drives the gates of the latch devices on the other side, so each takes a track of its own across the channel, with an empty track above and below the pair. ``clk`` is carried from the tail to the latch rows on a Metal4 trunk on the axis, and the rings of ``vss`` are tied on Metal4 at their corners. A pin from below and one from above that share a column set the order of their tracks.

The input pair is no longer common-centroid. MINP's units lie on the left and MINN's on the right, and the centroids of their gates are 4.31 um apart. A linear gradient across the pair shifts the switching point by the same amount at every decision, which moves the whole transfer curve and adds nothing to the DNL. The common-centroid pair of the first layout crossed ``dip`` and ``din`` and could not be mirrored.

The tail's gate is 10 um long. A finger drawn with straps across the device, as the other devices are, put about 20 fF on ``clk`` and ``vss`` in poly and Metal1 over the field, more than all the other devices' wiring together. The tail's fingers are therefore drawn as short devices (``hearthlay.devices.mos(..., short=True)``): the gate narrows below the channel to its contact, and each strap covers only its own strip or contact. The lines alternate in orientation, so that the tail's drains lie on both sides of the axis, and their sources reach the ring's sides on Metal1.

Wiring
~~~~~~

``make check-wiring`` extracts the built layout with ``signoff extract`` and fails unless ``dip`` and ``din``, and ``outp`` and ``outn``, lie within 1% of each other and the total wiring is at most 60 fF. The wiring of a net is the sum of every extracted capacitance that touches it, so a coupling between two signal nets counts on both. The devices' own capacitance is the sum, over every terminal on the net, of the kit model's capacitance at the reset operating point at typical (``clk`` low, ``inp`` and ``inn`` at 0.6 V), the overlaps counted on both their nets (``make studies``, study ``benches/studies/wiring.py``). ``clk``'s figure is therefore for the tail switched off. Both columns are for the sizes of sizing run ``sizing-dcf09c9c4d``. The last column is the layout of the previous release, which routed every net through one field of Metal3 trunks, at the sizes of run ``sizing-40375872f9``.

.. list-table::
   :header-rows: 1

   * - Net
     - Devices (fF)
     - Wiring (fF)
     - Wiring, previous layout (fF)
   * - ``clk``
     - 36.75
     - 20.19
     - 57.13
   * - ``clkb``
     - 4.80
     - 7.80
     - 28.58
   * - ``dip``
     - 3.21
     - 5.14
     - 30.63
   * - ``din``
     - 3.21
     - 5.14
     - 26.88
   * - ``inp``
     - 4.06
     - 3.36
     - 8.91
   * - ``inn``
     - 4.06
     - 3.36
     - 9.19
   * - ``outp``
     - 3.14
     - 7.69
     - 28.11
   * - ``outn``
     - 3.14
     - 7.72
     - 27.86
   * - ``tail``
     - 8.12
     - 9.23
     - 23.25
   * - ``lt``
     - 1.90
     - 7.46
     - 6.72
   * - total of the layout
     -
     - 56.69
     - 174.63

``dip`` and ``din`` match exactly, since nothing distinguishes them but the reflection about the axis. ``outp`` and ``outn`` differ by 0.03 fF (0.50%), because one of their tracks lies above the other. The empty tracks around them keep the difference under 1%: with ``outn``'s track next to ``lt``'s it was 6.3%. In the same extraction the largest single coupling of the 56.69 fF is 10.87 fF between ``clk`` and ``vss``, which holds the tail's gates, and ``outp`` and ``outn`` share 2.36 fF.

Clock inverter
~~~~~~~~~~~~~~

``clkb`` drives the latch tail's gate, 0.6 um by 0.13 um in two halves, and its own wiring, which is larger. The inverter is three times its first size, 1.8 um and 3.6 um in two fingers. The study ``benches/studies/clock_edge.py`` (``make studies``) draws and extracts the comparator with the inverter at one to four times its first size, the other sizes those of run ``sizing-dcf09c9c4d``, and measures the delay from ``clk`` through vdd/2 to ``clkb`` through vdd/2 on the extracted and the schematic comparator. The same deck on the extracted comparator of the previous layout (the ``signoff run`` at the sizes of run ``sizing-40375872f9``, first inverter) gave 289 ps at slow_hot.

.. list-table::
   :header-rows: 1

   * - Inverter
     - Fall, typical (ps)
     - Fall, slow_hot (ps)
     - Rise, slow_hot (ps)
     - Fall, slow_hot, schematic (ps)
     - ``clkb`` wiring (fF)
     - Total wiring (fF)
   * - 0.6 / 1.2 um
     - 38.8
     - 62.9
     - 57.6
     - 23.1
     - 7.21
     - 55.12
   * - 1.2 / 2.4 um
     - 25.8
     - 40.1
     - 36.7
     - 18.4
     - 7.41
     - 55.30
   * - 1.8 / 3.6 um
     - 21.1
     - 32.2
     - 30.3
     - 17.4
     - 7.80
     - 56.69
   * - 2.4 / 4.8 um
     - 18.8
     - 28.2
     - 27.2
     - 16.8
     - 8.22
     - 58.23

At three times the first size the extracted edge at slow_hot is within 1.4 times the first inverter's edge on the schematic. Four times gains 4 ps more and adds 1.5 fF of wiring, most of it on ``clk``.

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

The comparator's switching point at decision k, o_k, is the input difference at which its decision changes sides at that decision's common mode. A constant o_k shifts every code alike, but a difference between decisions is a nonlinearity: the transition from code 127 to 128 is decided at the first decision and the one from 128 to 129 at the eighth, so code 128 is wider by o_1 - o_8. The ``offset`` bench prints each o_k and ``offset_spread_lsb``, the largest magnitude of o_k - o_1 in LSB of the corner's supply (2 vdd / 256). The project's row ``comparator_offset_spread`` in ``signoff/sar8.toml`` holds it to at most 0.25 LSB at the three corners and in 40 samples. That leaves the other 0.25 LSB of the DNL limit to the capacitors.

Method
~~~~~~

The bench runs on the extracted ``sar8_comparator`` with 5.64 fF on each output, the extracted loop's load (Loop logic, Timing), in one ngspice run for each corner and sample. The figures of this section were measured with the earlier estimate of 8 fF. At each distinct common mode it bisects the input difference from -vdd/2 to +vdd/2 in 15 steps. Each step is one transient from the operating point with ``clk`` low: ``clk`` rises after 0.2 ns in 20 ps, and the decision is read as the sign of outp - outn once one output has passed 0.9 vdd and the other is below 0.1 vdd, or 30 ns later. Neither output has decided if the difference is within vdd/2, and such a step is taken as the switching point itself. The steps are counted in whole grid intervals of vdd/32768, 0.0366 mV at 1.2 V, so that ngspice prints them exactly. The transients take a variable step of at most 100 ps. The bench fails if either end of the span fails to decide, if both ends decide the same way, or if a result is missing or garbled.

The variable step moves a switching point by a few grid intervals, so the stated resolution is LSB/32 (0.293 mV at 1.2 V). The study ``benches/studies/offset_check.py`` (``make studies``) checks this once against a bisection over the same span and grid in which each step is a separate ngspice run at a fixed 2 ps step. It runs on typical sample 16 of ``signoff run``, at the split and the plain common modes. On the comparator of sizing run ``sizing-dcf09c9c4d`` that sample's switching point is 10.24 mV, and its spread under the split scheme, 0.0039 LSB, is the largest of the 40 samples, which it shares with seven others.

.. list-table::
   :header-rows: 1

   * - common mode (V)
     - bench (mV)
     - separate runs at 2 ps (mV)
     - difference (mV)
   * - 0.60000
     - 10.2356
     - 10.2356
     - 0.0000
   * - 0.60445
     - 10.2722
     - 10.2356
     - +0.0366
   * - 0.88500
     - 11.5173
     - 11.4441
     - +0.0732
   * - 1.02750
     - 12.5427
     - 12.4695
     - +0.0732
   * - 1.09875
     - 13.2385
     - 13.1287
     - +0.1099
   * - 1.13437
     - 13.6780
     - 13.5681
     - +0.1099
   * - 1.15219
     - 13.9709
     - 13.8245
     - +0.1465
   * - 1.16109
     - 14.0808
     - 13.9709
     - +0.1099
   * - 1.16555
     - 14.1541
     - 14.0442
     - +0.1099

The largest difference is 0.1465 mV, within LSB/32. At the split scheme's common modes the two differ by one grid interval at the eighth decision, so this sample's spread of 0.0039 LSB comes from the bench's step and not from the comparator. A run of the bench took 3.7 to 4.2 CPU-s at the three corners under the split scheme (two distinct common modes) and 12.2 to 12.8 CPU-s under the plain one (eight), measured by ``/usr/bin/time`` on ``python3 -m benches.offset`` with the three corners' extracted comparator and model header of that ``signoff run``, three runs side by side on 8 cores. Since each trial stops at its decision, a run at typical under the split scheme takes 2.61 CPU-s against 8.15 CPU-s without the stop, run one after the other, with the same switching points (Loop bench, Cost).

Results
~~~~~~~

Both schemes were measured on the symmetric comparator of sizing run ``sizing-dcf09c9c4d``, the split one by ``signoff run signoff/sar8.toml`` and the plain one by ``signoff sim signoff/sar8.toml offset -D scheme=plain --samples 40``, with the same seeds.

.. list-table::
   :header-rows: 1

   * - scheme
     - typical (LSB)
     - slow_hot (LSB)
     - fast_cold (LSB)
     - worst of 40 typical samples (LSB)
     - o_8 - o_1 over the samples, mean and sigma (mV)
   * - split
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0039 (samples 2, 4, 6, 12, 16, 18, 23, 38)
     - 0.005, 0.016
   * - plain
     - 0.0078
     - 0.0078
     - 0.0117
     - 1.0977 (sample 23)
     - 0.66, 3.95

Without mismatch the symmetric comparator hardly depends on the common mode, even under plain switching. At typical its switching point goes from 0.055 mV at 0.6 V to 0.128 mV at 1.166 V, against 3.534 mV to 10.419 mV on the previous layout (run ``sizing-40375872f9``), and the plain scheme meets the row at the three corners. Mismatch still moves the point with the common mode. Under plain switching it goes from 23.749 mV to 34.039 mV in sample 23 and from 30.450 mV to 40.082 mV in sample 6, and the row fails in 23 of the 40 samples. Under the split scheme the point does not move at the three corners, and over the samples it moves by at most one grid interval across the 4.45 mV step before the eighth decision, so the row is met everywhere with a margin of more than 60 times. The split scheme is therefore kept, and the DAC is drawn from its list.

The switching point itself is smaller than on the previous layout, but not small. Without mismatch it is 0.05 mV at the three corners, where the previous layout gave 3.5 mV at typical. Over the 40 samples o_1 is 0.31 mV on average with a standard deviation of 11.1 mV, and reaches 30.45 mV (3.2 LSB) in sample 6, against 6.81 mV, 24.5 mV and 57.4 mV (sample 16) on the previous layout. It is constant over a conversion, so it does not enter DNL, but it shifts the whole transfer curve. A -1 dBFS sine leaves 130 mV of headroom at each end of the input range without offset, and 100 mV at one end in sample 6. Both the input pair's mismatch and the latch's, referred to the input through stage one's gain at the latch's release (4.79 to 6.38 over the samples, ``noise`` bench), enter it, and their shares were not separated here (design review, row S10).

Noise
-----

The comparator's input-referred noise is the rms input difference that moves its decision as far as the noise of its own devices does. Both stages contribute. Stage one's pair and tail add noise to the split on ``dip`` and ``din`` while it integrates, and stage two's devices add noise currents to ``outp`` and ``outn`` while the latch regenerates, which is referred to the input through stage one's gain at the latch's release. The two come from separate devices, so they add in power. The ``noise`` bench prints the total as ``vn_rms_mv``, and the sign-off rows ``comparator_noise`` and ``comparator_noise_mc`` hold it to at most 1.0 mV at the three corners and in 40 samples.

Method
~~~~~~

The bench runs on the extracted ``sar8_comparator`` without an output load, at the common modes of the first and the last decision of the switching scheme. Noise moves a decision only where the input lies near the switching point, so at each common mode the bench first finds the switching point by the ``offset`` bench's bisection (with that bench's 8 fF loads), and its transients straddle it. The first is a decision transient 1 mV above the switching point: from the operating point with ``clk`` low, ``clk`` rises after 0.2 ns in 20 ps, and the transient lasts until one output has passed 0.9 vdd and the other is below 0.1 vdd, or 30 ns, in steps of at most 10 ps. At 2 ps the figures at typical were the same within 0.05%. A second transient 1 mV below gives stage one's gain at the release, A_1, as the change of din - dip between the two over 2 mV. A mismatch sample whose switching point lies 30 mV away would otherwise be measured far from balance, with one output already pulled down at the held point of stage two, where the latch's share came out ten times too large (3.47 mV in typical sample 6 of a ``signoff run`` with the transients at +1 mV and -1 mV, against 0.27 mV with the bisection, sizes of run ``sizing-dcf09c9c4d``).

Stage one integrates over T_int, from ``clk`` rising through vdd/2 to the earlier of two events: the first of ``outp`` and ``outn`` rising through vdd/5, which is the latch's release, and the first of ``dip`` and ``din`` falling a threshold voltage below vdd, past which the pair leaves saturation. The threshold is that of an input device of the cell's size at the corner, at vgs = vds = vdd/2. The outputs are held in reset at up to 0.11 vdd and the clock edge kicks them about as high again, so an output at or above vdd/5 at the clock edge fails the bench. For the noise run ``clk`` is held high and ``dip`` and ``din`` are held at their voltages at the middle of T_int through 1 MH inductors, which fix the operating point and leave the drains open in the noise band, so that they integrate as in the decision. The density of v(dip, din) referred to ``inp`` is swept from 1 kHz to 1/T_int at 20 points a decade and its square is integrated from 0 to 1/(2 T_int), the noise bandwidth of an integration of length T_int. The density is taken as flat below 1 kHz, and the integration runs in trapezoids over ln f.

Stage two regenerates over T_2, from the release to the first of ``outp`` and ``outn`` rising through vdd/2. For its noise run ``clk`` is held high, ``dip`` and ``din`` are held by plain voltage sources and ``outp`` and ``outn`` through 1 MH inductors, all four at their voltages at the middle of T_2 in the +1 mV transient. The sources short stage one's noise out. The source on ``dip`` is the noise input. The output v(outp, outn) takes only the differential part of MSP's and MSN's signal current, and a signal on ``dip`` alone gives the same differential current as the same signal split between ``dip`` and ``din``, so the density referred to ``dip`` is the density referred to dip - din. The density is swept from 1 kHz to 1/T_2 and integrated from 0 to 1/(2 T_2) as in stage one, and the rms over A_1 is the latch's share. At the held point the cross-coupled pair gives the outputs a negative differential conductance. The input-referred density is the noise current over the signal transconductance whatever the node impedance, so the negative conductance does not enter it. The bench's deck is checked against the formula of the section Hand calculation on a linear cell whose loads give a known noise current and whose cross-coupling outweighs them (``test_latch_share_of_a_linear_stage_two_by_hand``).

A static case checks the band integration and the held circuit once, at typical without mismatch, on the decision with the larger total. No corner or sample bears on a comparison of two methods, so the other runs leave it out. The held stage one gets noiseless 2 kohm loads and capacitors that put a pole 20 times below 1/(2 T_int), with current sources for the hold's DC current, and a ``trnoise`` source at ``inp`` with stage one's density. The output rms of a transient 720 correlation times long, the first 20 left out, over the ``.noise`` prediction is ``noise_agreement``, and its expected spread for Gaussian noise is ``noise_agreement_sigma``. ``trnoise`` interpolates linearly between its points, so its density falls as sinc^4 towards the bandwidth and the expected ratio is 0.97 to 0.99.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``balance_first_mv``, ``balance_last_mv``
     - the switching point at which the transients are centred
   * - ``vn_first_mv``, ``vn_last_mv``
     - total at the first and the last decision's common mode, sqrt(stage one^2 + latch^2)
   * - ``vn_stage_one_first_mv``, ``vn_stage_one_last_mv``
     - stage one's part
   * - ``vn_latch_first_mv``, ``vn_latch_last_mv``
     - the latch's share, referred to the input
   * - ``t_int_first_ps``, ``t_int_last_ps``
     - T_int
   * - ``t_2_first_ps``, ``t_2_last_ps``
     - T_2
   * - ``stage_one_gain_first``, ``stage_one_gain_last``
     - A_1
   * - ``vn_rms_mv``
     - the larger of the two totals, the first on a tie
   * - ``noise_agreement``, ``noise_agreement_sigma``
     - the static case

The bench fails if a result is missing or garbled, if the bisection finds no switching point, if A_1 is not positive, if T_2 is not positive, if neither output rises through vdd/2 within the transient, or if a bandwidth lies outside its sweep.

The held point of stage two is taken at one moment, the middle of T_2, as stage one's is at the middle of T_int. Holding the drains at the release instead gives a latch share of 0.2260 mV at typical at the first decision, and holding both outputs at their mean gives 0.2852 mV, against 0.2471 mV. Both come from the bench's stage-two deck with the held point changed, run once outside the bench on the typical comparator of the ``signoff run`` of the section Results; the changed decks are not part of the project. At the middle of T_2 the outputs are below the NMOS threshold (0.35 V and 0.19 V at typical), so the latch's NMOS pair is nearly off (1.6 uS and less than 0.1 uS, against 142 uS in MSP) and MSP, MSN and the PMOS pair carry the noise.

An even weighting over T_2 understates the latch's share. The latch amplifies early noise more than late noise, by exp(-t/tau), and the signal current alike. Over a window T_2 this weighting has the noise bandwidth of an even one of length 2 tau tanh(T_2 / (2 tau)). With tau read from the slope of ln|outp - outn| over the second half of T_2 in the last decision's transient of that ``signoff run`` (104 ps at typical, 178 ps at slow_hot and 64 ps at fast_cold), the latch's share would be 1.15, 1.13 and 1.22 times larger, and the largest total 0.47 mV at slow_hot. Over the 40 typical samples the factor is 1.12 to 1.25 wherever tau can be read, and the largest total would be 0.42 mV (sample 7). On the previous layout the factor was 1.19, 1.34 and 1.29 at the three corners. The bench keeps the even weighting because tau cannot be read reliably in every sample: in samples 2, 6 and 23 the output split lies 33 mV to 80 mV the other way at the release and passes through zero during T_2, so no single tau describes the window. For the same reason T_2 ends at the first output through vdd/2 and not at a split of vdd/2, which comes 247 ps, 382 ps and 187 ps after the release and would understate the share further. The tau and the split were read from the transients that the ``signoff run`` left, with the bench's own window functions.

The two held windows leave out the noise that the devices add outside them, for example while the drains reset and while MSP and MSN hold the outputs against the latch's tail through the whole integration. The total is therefore not an upper bound on the noise of a decision.

Results
~~~~~~~

The figures are those that ``signoff run signoff/sar8.toml`` printed in ``.ci/run`` on a clean clone of commit 5c36af2, on the comparator of sizing run ``sizing-dcf09c9c4d``.

.. list-table::
   :header-rows: 1

   * - corner
     - decision
     - switching point (mV)
     - stage one (mV)
     - latch (mV)
     - total (mV)
     - T_int (ps)
     - T_2 (ps)
     - A_1
   * - typical, 1.2 V
     - first
     - 0.0549
     - 0.1452
     - 0.2472
     - 0.2867
     - 4471.67
     - 214.49
     - 5.848
   * - typical, 1.2 V
     - last
     - 0.0549
     - 0.1450
     - 0.2475
     - 0.2869
     - 4439.65
     - 214.41
     - 5.871
   * - slow_hot, 1.08 V
     - first
     - 0.0494
     - 0.1776
     - 0.3848
     - 0.4238
     - 7759.29
     - 335.35
     - 4.113
   * - slow_hot, 1.08 V
     - last
     - 0.0494
     - 0.1772
     - 0.3840
     - 0.4229
     - 7708.50
     - 335.06
     - 4.143
   * - fast_cold, 1.32 V
     - first
     - 0.0604
     - 0.1357
     - 0.2201
     - 0.2586
     - 2723.99
     - 163.24
     - 6.074
   * - fast_cold, 1.32 V
     - last
     - 0.0604
     - 0.1359
     - 0.2203
     - 0.2589
     - 2705.06
     - 163.16
     - 6.080

``vn_rms_mv`` is 0.2869 mV at typical and 0.2589 mV at fast_cold, from the last decision, and 0.4238 mV at slow_hot, from the first. Stage one alone gives 0.1450, 0.1776 and 0.1359 mV at the decision with the larger total. The latch's share is 1.6 to 2.2 times stage one's. A stage-one gain of 4.1 to 6.1 divides it more than the 2.8 to 3.7 of the previous layout, but it still makes up most of the total. The row ``comparator_noise`` is met at every corner. On the previous layout (sizes of run ``sizing-40375872f9``) the bench, run outside ``signoff`` on that layout's extracted comparator and model headers, gave 0.3334, 0.4098 and 0.3018 mV.

Over the 40 typical samples (``comparator_noise_mc``) the largest total is 0.3497 mV, in sample 12, whose A_1 is the least of the samples (4.897) and whose latch's share is 0.3175 mV. Stage one alone gives at most 0.1520 mV (sample 25), and A_1 lies between 4.897 and 6.358.

The static case, run once at typical, gave 0.9893 with an expected spread of 0.0271. A run at typical without the static case takes 4.80 CPU-s, the bisection of the switching point included (``/usr/bin/time`` on ``python3 -m benches.noise`` with a sample's seed set, beside another ``signoff run``). Before each transient stopped at the decision and took steps of 10 ps, a run took 35 CPU-s (Loop bench, Cost).

Hand calculation
~~~~~~~~~~~~~~~~

Plain kT/C on the output nodes over stage one's gain is

    v_kTC = sqrt(2 kT / C_out) / A_1

where C_out is one output node's capacitance in differential mode: the extracted wiring from ``outp`` to every net but ``outn`` (5.33 fF), twice the wiring from ``outp`` to ``outn`` (2 x 2.36 fF), because the two nodes move in opposite senses, and the junctions and gates of the devices on ``outp`` at the held point (1.22 to 1.35 fF). It lies 1.6 to 1.8 times below the bench's share, because kT/C is what a node keeps once a switch has settled and opened, and the latch's outputs do not settle during T_2. They integrate for T_2 the noise currents of every device with a drain on them, n times the signal transconductance gm_MSP in all, and the signal current of MSP, which gives dip - din a gain A_2 to the outputs. The noise on the outputs at the end of the window is 2 kT / C_out times n A_2, and referred to dip - din it is 2 kT / C_out times n / A_2:

    v_hand = sqrt(2 kT / C_out * n / A_2) / A_1 = sqrt(4 kT sum(gm) / (2 T_2)) / (gm_MSP * A_1)

    n = sum(gm) / gm_MSP,  A_2 = gm_MSP * T_2 / C_out

C_out cancels, and the second form is the same figure in the devices' transconductances. sum(gm) is over the six devices with a drain on an output (MSP, MSN, MLNP, MLNN, MLPP, MLPN) at the held point, with 4 kT gm for each. The symmetric block draws some of them with source and drain swapped, so a device counts when either of the two lies on an output. The hand calculation covers thermal noise only, so it is compared with the white part of the bench's share, the density at the top of the sweep times sqrt(1 / (2 T_2)) over A_1. The rest of the share is the flicker noise of stage two's small devices. The terms were read at the last decision from the bench's stage-two decks that the ``signoff run`` of the section Results left, with the devices' operating points printed, and from its extracted netlist. An ac current driven differentially into the held outputs at 100 MHz gives a C_out of 14.6 to 14.9 fF, which includes the latch tail's node.

.. list-table::
   :header-rows: 1

   * - term
     - typical
     - slow_hot
     - fast_cold
   * - temperature (C)
     - 27
     - 125
     - -40
   * - C_out (fF)
     - 11.30
     - 11.39
     - 11.26
   * - A_1
     - 5.873
     - 4.145
     - 6.080
   * - T_2 (ps)
     - 214.35
     - 335.11
     - 163.36
   * - gm_MSP (uS)
     - 141.8
     - 92.0
     - 198.1
   * - sum(gm) (uS)
     - 651.3
     - 408.0
     - 991.5
   * - n
     - 4.59
     - 4.43
     - 5.01
   * - A_2
     - 2.69
     - 2.71
     - 2.87
   * - v_kTC (mV)
     - 0.1458
     - 0.2371
     - 0.1244
   * - v_hand (mV)
     - 0.1906
     - 0.3034
     - 0.1642
   * - bench, white part (mV)
     - 0.2242
     - 0.3537
     - 0.1953
   * - bench, flicker part (mV)
     - 0.1045
     - 0.1488
     - 0.1021
   * - bench, latch's share (mV)
     - 0.2474
     - 0.3837
     - 0.2204
   * - white part over v_hand
     - 1.18
     - 1.17
     - 1.19
   * - latch's share over v_kTC
     - 1.70
     - 1.62
     - 1.77

The factor between plain kT/C and the hand calculation is sqrt(n / A_2), 1.31, 1.28 and 1.32. The white part lies 1.17 to 1.19 above the hand calculation, which is the models' thermal noise above 4 kT gm (a gamma of 1.36 to 1.42), together with the latch tail and the devices' output conductance, which the sum leaves out. On the previous layout the ratio was 1.09 to 1.16. The held ``outn`` now lies at 0.19 V at typical, against 0.38 V on the previous layout, with MSN's gate at 0.88 V, so MSN works further into its linear region, where a channel's noise is larger against its gm. The devices' separate contributions were not read, so this is the likely cause and not a measured one. A factor of 2 in the bench's bandwidth would move the ratio to about 0.83 or 1.67, a factor of 2 in its gain to about 0.59 or 2.4, and a gain multiplied in place of divided to 20 to 44. The test on the linear cell holds the bench to its formula within 0.2 %.
