.. ------------------------------------------------------------------
.. ota_layout.rst: floorplan and layout datasheet of the OTA
.. ------------------------------------------------------------------

=======================================
Self-biased folded-cascode OTA, layout
=======================================

1 Design
========

The top cell ``ota`` is one flat Magic cell that eldgrain/blocks/ota_layout.py draws from the library's primitives. Every size and finger count comes from build/size/ota.json, which the sizing code writes, and the string's taps come from the same file. The cell holds the devices of the plan's Table 3, the string RB and the dummies of each group, and nothing else. Its ports VDD, VSS, INP, INN and OUT are labelled on metal3 in the top cell. There is no bias pin.

The floorplan has three bands. The NMOS tail mirror lies along the bottom, the PMOS tail mirror along the top, and the input pairs, the cascodes and the string fill the band between them. A vertical routing channel runs through the middle band and over both mirrors, and every group sends its straps to it. Table 1 lists the groups with their drawn boxes.

.. list-table:: Table 1. Groups of the top cell
   :header-rows: 1
   :widths: 12 14 36 22 16

   * - Group
     - Devices
     - Drawn as
     - Well and ring
     - Box (um)
   * - mirror_n
     - M3, M4, M5
     - two rows of 2:3:3 units of two 8/12 fingers round a dummy unit, 8, 12 and 12 fingers in all
     - p-tap ring on VSS
     - 260.2 x 31.5
   * - cascode_n
     - M6, M7
     - one row A B B A of 2-finger units, 4 fingers each of 1.5/1, on mirror_n's axis
     - p-tap ring on VSS
     - 28.2 x 10.2
   * - pair_n
     - M1, M2
     - two rows, ABBA over BAAB, 8 fingers each of 5/10, a dummy at each row end
     - p-tap ring on VSS
     - 115.2 x 23.9
   * - string
     - RB
     - 48 segments of res_xhigh_po_0p35, 2.5 um each, interleaved halves, taps after 20 and 45
     - its own p-tap ring on VSS
     - 43.8 x 12.7
   * - pair_p
     - M1a, M2a
     - two rows, ABBA over BAAB, 8 fingers each of 14/3.5, a dummy at each row end
     - own n-well and n-tap ring on tail_p, its common source (R6)
     - 50.4 x 43.5
   * - cascode_p
     - M8, M9
     - one row A B B A of 2-finger units, 4 fingers each of 12/1, on mirror_p's axis
     - n-well and n-tap ring on VDD
     - 29.4 x 21.9
   * - mirror_p
     - M3a, M10, M11
     - two rows of 2:3:3 units of two 3/6 fingers round a dummy unit
     - n-well and n-tap ring on VDD
     - 141.4 x 23.1

The whole cell is 260.4 x 127.2 um, 33132 um2 (signoff run signoff/ota.toml on f1c1986). The stretch row of 15000 um2 is missed. The tail mirrors' 12 um and 6 um lengths, set by the noise budget, take most of the width.

2 Groups
========

2.1 Tail mirrors
----------------

M3, M4 and M5 share one array. The unit is two fingers round one drain. A 2:3:3 ratio in a row holds two odd unit counts, and a row of even length can centre at most one of them, so each row carries a dummy unit at its centre. The row reads M4 M5 M3 M5, dummy, M4 M3 M4 M5, which puts every device's centroid on the dummy, and the second row reads the same back to front. The PMOS mirror M3a, M10, M11 has the same order in 3/6 fingers. eldgrain/primitives/mirror.py finds the order (``centred``) as the centred order with the fewest neighbouring units of one device.

The tail fingers M3 (and M3a) have a gate bus and a strap of their own. One metal4 line joins that strap to the node-6 trunk (node-10 trunk), so that the node-6 fault of the specification opens exactly that line and the gates of M4 and M5 stay on node 6. The tail's strap carries no label, so the joined net is named n6 alone.

2.2 Cascodes
------------

M6 and M7 share a gate (bias_n) but have their own sources (fold_n1, fold_n2) and drains (node 6, OUT). Each unit is two fingers round its drain, and the row reads A B B A. Where an A unit meets a B unit the two sources differ, so the diffusion breaks there and no device lies between the two folding nodes. A dummy gate in that place would be a cut-off device, which the saturation bench counts as dead (floorplan review, finding 1). Each row end carries a dummy whose two diffusions sit on one source net. M8 and M9 are drawn the same way.

The cascode row stands in line with its mirror: its centre lies on the mirror's axis, above the NMOS mirror (below the PMOS mirror), so that the stacks M4 with M6 and M5 with M7 share one vertical axis. The cascodes are not on the mirror's diffusion. The library's in-line stack needs one finger width for both devices, and M6 at 1.5/1 with M4 at 8/12 cannot share one without breaking constraint (9) or lengthening M6 to 12 um.

2.3 Input pairs
---------------

Each pair is the library's common-centroid pair: two rows, ABBA over BAAB, two fingers a unit, the common source between units and a dummy at each row end with its gate on the bulk. Each row carries its own tap strip on the bulk. The PMOS pair sits in its own n-well, tied to its common source tail_p through its n-tap ring, so the body effect does not take from the PMOS tail's headroom (design review R6).

2.4 String
----------

RB is the library's resistor string with 48 segments. The two halves interleave and share a centroid. Node 6 and node 10 are its ends, bias_n its tap after 20 segments and bias_p its tap after 45. Its own p-tap ring ties the resistor body and the two end dummies to VSS. The intent checks the two halves, as the plan's Table 6 asks. The biases hang on the sections between the taps (20, 25 and 3 segments), whose centroids the check does not compare (floorplan review, finding 10).

3 Placement and routing
=======================

3.1 Bands and columns
---------------------

The NMOS mirror takes the bottom band. Above it, a west column holds cascode_n on the mirror's axis, then pair_n, then cascode_p on the PMOS mirror's axis. An east column holds the string and pair_p. The PMOS mirror takes the top band. Groups stand at least 3 um apart, box to box, and the middle band's groups stay 2 um clear of the channel.

3.2 Channel
-----------

The channel holds one metal3 trunk for each net that joins two groups or reaches a port, 0.5 um wide at a 1 um pitch. The trunks run from the lowest to the highest line that reaches them, so they pass over the NMOS mirror and, for the PMOS nets, over the PMOS mirror. Each strap of a group is joined to its trunk by one metal4 line at the height of the strap's own bus, with a via3 at each end. Groups west of the channel face it with their straps. The string and pair_p are drawn mirrored in x, so that their straps face it too. The mirrors' straps stand at their east ends, and their lines run back over the mirror to the channel.

The generator refuses a drawing where two metal4 shapes of different nets, or a trunk and a group's metal3, come within 300 nm. The east groups rise in 50 nm steps until none of their lines meets a line of the west column in the channel. String ports whose tracks share a level rise or fall on metal3 to a free height. Table 2 gives the trunks from west to east.

.. list-table:: Table 2. Trunk order in the channel
   :header-rows: 1
   :widths: 40 60

   * - Trunks
     - Reason
   * - OUT, VDD
     - the output sits at the edge, with a supply trunk between it and every other net
   * - fold_p1, fold_p2, n10, bias_p
     - the PMOS folding nodes side by side, node 10 and its bias beside them
   * - tail_p, INP, INN, tail_n
     - the inputs side by side, between the two tails that follow their common mode
   * - bias_n, n6, fold_n1, fold_n2
     - the NMOS folding nodes side by side, node 6 and its bias beside them
   * - VSS
     - the east edge

3.3 Sensitive nets
------------------

The inputs INP and INN run as two neighbouring trunks of one length. The output trunk has only VDD beside it, but every line from the west column crosses it: the lines of node 6 (M6's drain), node 10 (M8's drain) and both inputs (pair_n's gates) among them. Each crossing is a metal4 line over the metal3 trunk, and section 5 gives the coupling that the extraction finds. Nodes 6 and 10 carry 247 fF and 154 fF of wiring in the extraction, beside the gate area of the tail mirrors (3072 um2 and 576 um2), so the wiring does not move the poles of the two nodes.

4 Checks on the drawn top
=========================

The geometric check reads the flat top cell with its intent, build/intent/ota.json. Each group of Table 1 is a matched group in which every row and the whole array share one centroid, the string's halves share one centroid, and each ring must be closed round its group and tied by drawn conductors to its net's label. In ``make geometry`` every group and all 7 rings pass. The cascodes' centroids lie at x = 214.28 um with the NMOS mirror's and at x = 113.08 um with the PMOS mirror's (build/geometry/ota.txt, ``make geometry`` on f1c1986).

The sizing check reads the drawn q of both tails and constraint (9) from signoff's extraction of the top cell (``make sizing``): q is 0.6667 on both sides and beta6/beta1 is 1.5 against 2 on both (``make sizing`` on f1c1986). signoff's drc (Magic's full rules and the kit's KLayout deck), lvs (190 devices and 5 ports) and pex pass (signoff run signoff/ota.toml on f1c1986).

5 Extraction
============

5.1 Mode
--------

The OTA is extracted with parasitics = "c". With "rc", Magic's extraction gave 66914 resistors, 63086 of them in the p-tap rings and strips of VSS, and ``signoff sim signoff/ota.toml op --corner tt --at temp=27`` took 75 s against 3.3 s with "c". The 450 runs of the offset row would then take some 4.5 hours on two cores. At tt the two modes agreed within 0.31 % on the supply current (3.547 against 3.558 uA at 27 C), within 0.01 dB on the gain, within 0.4 % on the unity-gain frequency and within 0.2 degrees on the phase margin at -40, 27 and 85 C (``signoff sim`` of op and ac at tt with each mode, on f1c1986). At 6 uA of supply current a wire of 100 ohm drops 0.6 uV, so the choice leaves out no figure of the specification.

5.2 The two halves
------------------

Table 3 gives the wiring capacitance of each half of the matched nets, from the extraction of the top cell, coupling included (build/extracted/ota.spice of ``make sizing`` on f1c1986).

.. list-table:: Table 3. Wiring capacitance of the two halves
   :header-rows: 1
   :widths: 30 20 20 30

   * - Nets
     - First (fF)
     - Second (fF)
     - Difference
   * - INP, INN
     - 113.9
     - 114.7
     - 0.7 %
   * - fold_n1, fold_n2
     - 168.0
     - 169.2
     - 0.7 %
   * - fold_p1, fold_p2
     - 131.2
     - 131.3
     - 0.1 %

The totals match, but the coupling between inputs and folding nodes does not. INN couples 4.09 fF into fold_p1 where INP couples 0.35 fF into fold_p2, while INP to fold_p1 (3.65 fF) and INN to fold_p2 (3.58 fF) agree. On the PMOS side INN couples 1.86 fF into fold_n1 where INP couples 0.21 fF into fold_n2. The difference lies inside the pairs, where one row's drain buses run beside the other row's gate buses, and it acts only at high frequency. The output couples 0.44 fF to node 6, 0.33 fF to node 10, 0.29 fF to INP and 0.07 fF to INN.

6 Faults
========

tests/faults/m3_finger.patch ties the gate of one M3 finger to VSS in the OTA layout generator, the reading "one M3 finger less" of the sizing issue's fault study (doc/ota_design.rst). The finger stays on the row's diffusion, since a finger cut out of its two-finger unit would join tail_n to VSS. LVS fails on the extra device, the sizing check reads q = 0.5833 from Magic's netlist of the drawn top, and the gain row gives 58.9 dB at sf, -40 C, the least of the 15 points, which passes the 55 dB row (signoff run signoff/ota.toml on f1c1986). That miss stands in signoff/pending. The faults abba_to_aabb and ring_segment are caught on the OTA's top cell as well ("centroid off", "ring open").

tests/faults/node6_open.patch leaves out the one metal4 line that joins the M3 fingers' own gate bus to the node-6 trunk, so M3's gates float and M4 and M5 stay on node 6. The first faulted run failed the saturation row (24 devices at every point: M3's 8 fingers and the 16 of M1 and M2, cut off), the noise row (1.3e5 to 4.7e5 nV/rtHz) and the offset row (up to 6.45 mV, past its limit at 2 points). Its ac runs found no unity-gain crossing, as the gain at 1 Hz read -63 dB, so the gain, UGF and phase-margin rows gave no value rather than a failing one. signoff/ota.toml plants the fault as node6_saturation and node6_noise, and both catch it. The offset row also fails, but its 450 runs with a floating gate took 8 minutes on six cores, so it has no entry of its own.

The plan gives the fault a shunt option in [spice] so that the floating gate is defined. Every shunt tried moved the healthy OTA, so none is given. Table 4 lists the runs. The rshunt rows are each ``signoff run signoff/ota.toml --only spec`` on a copy of 8f36054 with the one option added, and the gmin rows are whole runs on a copy of 664dfe1. The gmin option adds its conductance across the junctions only, so it leaves the floating gate undefined and loads the high-impedance output and folding nodes instead. In signoff's HSPICE-compatible mode (ngbehavior hsa), the shunt lets a few runs settle on false operating points, with string nodes at tens of gigavolts, which ngspice reports as converged. The one such deck run again by hand without that mode settled correctly. Without a shunt, ngspice finds the floating gate's operating point through its transient start, and the saturation row fails as the plan's Table 10 asks.

.. list-table:: Table 4. Healthy OTA with a node shunt
   :header-rows: 1
   :widths: 16 84

   * - Option
     - Healthy figures against the run without it
   * - rshunt 1e10 ohm
     - gain 0.6 dB lower (58.92 dB at sf, -40 C); offset sigma past 3 mV at 5 points through false operating points
   * - rshunt 1e11 ohm
     - one ac run (ss, 27 C) without a unity-gain crossing, noise 342 nV/rtHz there; offset sigma past 3 mV at 3 points
   * - rshunt 1e12 ohm
     - every figure within 0.03 % and 0.1 dB except CMRR (0.18 dB at ss, 27 C) and the offset sigma, 198 mV at ff, 27 C and 9.8 mV at ss, 85 C from two false samples of 450
   * - rshunt 1e15 ohm
     - every figure unchanged but the offset sigma, 178 mV at tt, -40 C from one false sample
   * - rshunt 1e15 ohm with klu
     - ngspice's KLU solver settled the one false sample of the row above, but over the grid gave false points at 5 offset points and in one ac run (tt, 85 C), and it runs no noise analysis
   * - gmin 1e-10
     - gain 0.45 dB lower (59.07 dB at sf, -40 C), PSRR 0.5 dB lower; one offset sample (ss, 27 C) ended in a numerical error
   * - gmin 1e-9
     - gain 3.9 dB lower (55.64 dB at ss, -40 C), PSRR 3.6 dB lower, typical current 1.3 % higher; the M3-finger fault then fails the gain row

7 Rows after extraction
=======================

Every binding row holds on the extracted top cell at all 15 points. Table 5 gives each row's worst figure beside the schematic's (doc/ota_design.rst, on b6eb132) and the point where it falls.

.. list-table:: Table 5. Worst figures of the binding rows (signoff run signoff/ota.toml on f1c1986)
   :header-rows: 1
   :widths: 26 16 16 16 26

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Point
   * - dc_gain
     - at least 55 dB
     - 59.52 dB
     - 59.52 dB
     - sf, -40 C
   * - unity_gain_frequency
     - at least 100 kHz
     - 395.2 kHz
     - 392.5 kHz
     - ss, -40 C
   * - phase_margin
     - at least 55 deg
     - 65.6 deg
     - 61.9 deg
     - ff, 85 C
   * - supply_current
     - at most 15 uA
     - 5.23 uA
     - 5.23 uA
     - ff, 85 C
   * - offset_sigma
     - at most 3 mV
     - 0.92 mV
     - 1.12 mV
     - sf, -40 C
   * - input_noise
     - at most 150 nV/rtHz
     - 128.6 nV/rtHz
     - 128.6 nV/rtHz
     - ss, 85 C
   * - saturation
     - 0 devices
     - 0
     - 0
     - every point
   * - tail_p_headroom
     - at least 0 mV
     - 183.8 mV
     - 183.8 mV
     - sf, -40 C

The wiring takes 3.7 degrees of phase margin at the worst point and 0.7 % of the unity-gain frequency. The offset runs draw other samples after extraction, because the extracted netlist numbers its devices in another order, so the two offset figures differ by their draw. The least saturation margin is 20.9 mV past VDSAT plus 25 mV, on M10 at fs, 85 C, as on the schematic. The stretch rows give 3.56 uA typical current, 60.7 dB PSRR (sf, -40 C) and 88.8 dB CMRR (fs, 85 C), all met, and the area of 33132 um2, missed.
