.. ------------------------------------------------------------------
.. ota_design.rst: schematic datasheet of the self-biased OTA
.. ------------------------------------------------------------------

===================================================
Self-biased folded-cascode OTA, schematic datasheet
===================================================

1 Design
========

The OTA is the self-biased fully complementary folded-cascode op-amp of "A Self-Biased High Performance Folded Cascode CMOS Op-Amp" (Section 2, Fig. 2), with the left branch of the plan for 1.8 V. M4 and M10 are diode-connected through their cascodes, and RB, a string of res_xhigh_po_0p35 segments, joins node 6 to node 10. Its taps bias the cascode gates, so the reference current is (VDD - VGS4 - |VGS10|) / RB. The block has a single-ended output, VDD = 1.8 V, VSS = 0 V and no bias pin. This datasheet covers the schematic, and its figures include no wiring. doc/ota_layout.rst covers the layout and its extraction.

eldgrain/sizing.py holds the design point and writes build/size/ota.json. The template eldgrain/templates/ota.spice.j2 renders it into build/spice/ota.spice, one line for each finger and each string segment. Table 1 gives the devices.

.. list-table:: Table 1. Devices
   :header-rows: 1
   :widths: 14 22 16 10 14 24

   * - Device
     - Type
     - Finger W/L (um)
     - Fingers
     - Gate (um2)
     - Role
   * - M1, M2
     - nfet_01v8
     - 5 / 10
     - 8
     - 400 each
     - NMOS input pair
   * - M1a, M2a
     - pfet_01v8_lvt
     - 14 / 3.5
     - 8
     - 392 each
     - PMOS input pair, bulk on its common source
   * - M3
     - nfet_01v8
     - 8 / 12
     - 8
     - 768
     - NMOS tail, gate on node 6
   * - M4, M5
     - nfet_01v8
     - 8 / 12
     - 12
     - 1152 each
     - folding sinks, M4 the mirror input
   * - M3a
     - pfet_01v8_lvt
     - 3 / 6
     - 8
     - 144
     - PMOS tail, gate on node 10
   * - M10, M11
     - pfet_01v8_lvt
     - 3 / 6
     - 12
     - 216 each
     - folding sources, M10 the mirror input
   * - M6, M7
     - nfet_01v8
     - 1.5 / 1
     - 4
     - 6 each
     - NMOS cascodes, gates on bias_n
   * - M8, M9
     - pfet_01v8_lvt
     - 12 / 1
     - 4
     - 48 each
     - PMOS cascodes, gates on bias_p
   * - RB
     - res_xhigh_po_0p35
     - 0.35 x 2.5 a segment
     - 48
     - 
     - bias_n after 20 segments, bias_p after 45, counted from node 6

The netlist also holds the dummies that the layout draws, with their nets: four for each input pair, eight for each 2:3:3 mirror group (the row ends and the centre unit of each of its two rows), two for each cascode row and two string segments. The schematic figures below were run with the earlier counts (two for each mirror group, none in the cascode rows, three string segments); a dummy whose pins are all on one net carries no current.

The sizing code draws q = 2/3 as 8 against 12 unit fingers of one size on both sides. Constraint (9) allows beta6/beta1 up to 2/q - 1 = 2. The drawn ratios are 6/4 = 1.5 for M6 over M1 and 48/32 = 1.5 for M8 over M1a, and theta = beta4/beta6 = 8/6. ``python -m eldgrain.sizing check build/spice/ota.spice`` reads both back from the netlist and passes.

2 Ports
=======

The subcircuit ``ota`` has five ports. Table 2 lists them in netlist order.

.. list-table:: Table 2. Ports
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Net
   * - VDD
     - supply, 1.8 V
   * - VSS
     - ground, the NMOS bulk and the string's body
   * - INP
     - non-inverting input, gates of M1 and M1a
   * - INN
     - inverting input, gates of M2 and M2a
   * - OUT
     - output, drains of M7 and M9

The internal nets keep the names that the sizing check reads: n6, n10, tail_n, tail_p, fold_n1, fold_n2, fold_p1, fold_p2, bias_n and bias_p.

3 Normal operation
==================

Every bench runs the inputs at VDD/2 = 0.9 V, where both pairs conduct, with CL = 5 pF on the output. The figures of this datasheet hold at that common mode, and no range around it is specified. With input and output moved together, the gain falls below the dc_gain row at 1.2 V at sf, -40 C, at 1.3 V at five of the 15 points, and at 0.3 V and 1.5 V at every point. It holds at 0.5, 0.7 and 1.1 V at every point (the ac deck with its common-mode source moved, ``signoff sim signoff/ota.toml ac --at temp=-40,27,85`` on the extracted netlist of 87a73cc). The benches of the plan's Table 9 ran on the schematic at the 15 points of signoff/ota.limits.toml: tt, ss (resistors and capacitors high), ff (low), sf and fs, each at -40, 27 and 85 C. Where no other run is named, every figure in this section comes from ``signoff sim signoff/ota.toml BENCH --schematic --at temp=-40,27,85`` on commit b6eb132, and the offset from ``signoff sim signoff/ota.toml offset --schematic --samples 30`` on the same commit. Table 3 gives each binding row at its worst point.

.. list-table:: Table 3. Binding rows on the schematic
   :header-rows: 1
   :widths: 26 18 18 38

   * - Row
     - Limit
     - Worst
     - Point, and range over the 15 points
   * - dc_gain
     - at least 55 dB
     - 59.5 dB
     - sf, -40 C; 59.5 to 61.2 dB
   * - unity_gain_frequency
     - at least 100 kHz
     - 395 kHz
     - ss, -40 C; 395 to 675 kHz
   * - phase_margin
     - at least 55 deg
     - 65.6 deg
     - ff, 85 C; 65.6 to 69.5 deg
   * - supply_current
     - at most 15 uA
     - 5.23 uA
     - ff, 85 C; 2.17 to 5.23 uA
   * - offset_sigma
     - at most 3 mV
     - 0.92 mV
     - sf, -40 C; 0.72 to 0.92 mV, 30 samples at each point
   * - input_noise
     - at most 150 nV/rtHz
     - 128.6 nV/rtHz
     - ss, 85 C; 100.1 to 128.6 nV/rtHz
   * - saturation
     - at most 0 devices
     - 0
     - every point
   * - tail_p_headroom (own row, R6)
     - at least 0 mV
     - 183.8 mV
     - sf, -40 C; at ss and sf, -40 C

The stretch rows gate nothing. The typical supply current is 3.56 uA at tt, 27 C (limit 4 uA). PSRR is 60.7 dB at worst (sf, -40 C, limit 50 dB) and CMRR 88.8 dB (fs, 85 C, limit 70 dB). The area row is measured on the layout (doc/ota_layout.rst).

Table 4 gives every figure at every point. The saturation margin is the least VDS - VDSAT - 25 mV of any device.

.. list-table:: Table 4. Figures at the 15 points
   :header-rows: 1
   :widths: 12 8 8 8 8 9 8 8 9 8 8

   * - Point
     - IDD (uA)
     - Gain (dB)
     - UGF (kHz)
     - PM (deg)
     - Noise (nV/rtHz)
     - Offset sigma (mV)
     - Out of sat.
     - Sat. margin (mV)
     - PSRR (dB)
     - CMRR (dB)
   * - tt, -40 C
     - 2.85
     - 60.0
     - 508
     - 68.7
     - 106.5
     - 0.85
     - 0
     - 34.5
     - 62.6
     - 98.7
   * - tt, 27 C
     - 3.56
     - 60.9
     - 537
     - 67.6
     - 114.4
     - 0.80
     - 0
     - 33.3
     - 64.5
     - 96.0
   * - tt, 85 C
     - 4.15
     - 60.9
     - 548
     - 66.8
     - 121.4
     - 0.78
     - 0
     - 28.3
     - 65.7
     - 94.2
   * - ss, -40 C
     - 2.17
     - 59.8
     - 395
     - 69.5
     - 113.3
     - 0.92
     - 0
     - 38.4
     - 61.4
     - 98.3
   * - ss, 27 C
     - 2.81
     - 60.7
     - 432
     - 68.5
     - 121.1
     - 0.85
     - 0
     - 37.0
     - 63.5
     - 96.8
   * - ss, 85 C
     - 3.33
     - 60.8
     - 448
     - 67.8
     - 128.6
     - 0.84
     - 0
     - 32.7
     - 64.6
     - 95.2
   * - ff, -40 C
     - 3.74
     - 60.2
     - 654
     - 67.5
     - 100.1
     - 0.78
     - 0
     - 29.3
     - 63.9
     - 98.1
   * - ff, 27 C
     - 4.55
     - 60.9
     - 671
     - 66.4
     - 107.9
     - 0.74
     - 0
     - 27.9
     - 65.5
     - 94.9
   * - ff, 85 C
     - 5.23
     - 60.9
     - 675
     - 65.6
     - 114.5
     - 0.72
     - 0
     - 21.7
     - 67.1
     - 92.6
   * - sf, -40 C
     - 2.40
     - 59.5
     - 434
     - 69.5
     - 110.3
     - 0.92
     - 0
     - 38.0
     - 60.7
     - 99.4
   * - sf, 27 C
     - 3.12
     - 60.4
     - 479
     - 68.5
     - 117.4
     - 0.86
     - 0
     - 36.2
     - 62.7
     - 99.2
   * - sf, 85 C
     - 3.71
     - 60.4
     - 497
     - 67.7
     - 124.4
     - 0.84
     - 0
     - 31.6
     - 63.6
     - 97.5
   * - fs, -40 C
     - 3.31
     - 60.5
     - 582
     - 67.5
     - 103.1
     - 0.78
     - 0
     - 29.6
     - 65.0
     - 95.1
   * - fs, 27 C
     - 4.01
     - 61.2
     - 595
     - 66.5
     - 111.8
     - 0.74
     - 0
     - 28.7
     - 66.9
     - 92.4
   * - fs, 85 C
     - 4.61
     - 61.2
     - 598
     - 65.7
     - 118.8
     - 0.73
     - 0
     - 20.9
     - 70.9
     - 88.8

The CMRR column is a lower bound, because the rejection bench's DC inductor passes part of the common-mode signal to OUT. That path sets much of the figure at the ss and sf points and at -40 C, where the OTA's own common-mode gain is smallest. With Lfb at 1e12 H in place of 1e9 H the rejection deck reads 15.9 dB more at sf, -40 C and 11.6 dB more at ss, -40 C (``signoff sim signoff/ota.toml rejection --schematic --at temp=-40,27,85`` on 87a73cc). At the worst point, fs, 85 C, it reads 0.2 dB more, so the worst figure and the stretch row's verdict stand.

4 String taps and saturation
============================

The taps trade headroom between the devices of each side of the left branch. bias_n sets VDS of M4 against that of M6, and bias_p sets VSD of M10 against that of M8. On the PMOS side the two share VSG10 alone, which falls to about 0.23 V at fs, 85 C, where pfet_01v8_lvt is fast. That point binds, as the plan's review found (R12), and RB is drawn as 48 half-length segments so that the taps move in finer steps.

The sizing code chooses the taps from simulated margins at all 15 points together (R7, R12). benches/taps.py runs the saturation bench at one point for every pair of taps within five segments of bias_n and four of bias_p, and prints the worst margin of the NMOS and of the PMOS devices. ``python -m eldgrain.sizing taps`` then takes the pair whose lesser side is greatest over every point, and among pairs within 1 mV of it the one whose other side is greatest. Table 5 gives the first five pairs of ``signoff sim signoff/ota.toml taps --schematic --at temp=-40,27,85`` on b6eb132. The drawn pair is the first.

.. list-table:: Table 5. Best pairs of taps, segments from node 6
   :header-rows: 1
   :widths: 14 14 24 24 24

   * - bias_n
     - bias_p
     - Lesser side (mV)
     - Other side (mV)
     - Binding point
   * - 20
     - 45
     - 20.9
     - 78.8
     - fs, 85 C
   * - 21
     - 45
     - 20.9
     - 73.8
     - fs, 85 C
   * - 19
     - 45
     - 20.9
     - 69.8
     - fs, 85 C
   * - 18
     - 45
     - 20.9
     - 60.9
     - fs, 85 C
   * - 22
     - 45
     - 20.9
     - 57.6
     - fs, 85 C

A margin here is VDS - VDSAT - 25 mV, as the saturation bench counts it, so the binding device, M10 at fs, 85 C, has 46 mV past its VDSAT. The bench reads VDSAT from the kit's BSIM4 model. It skipped the 12 dummies of b6eb132, whose drain and source are one net, and calls a device cut off when all its parallel fingers together carry less than 1 % of the supply current (R2, R13).

The PMOS tail's headroom (R6) is the own row tail_p_headroom: M3a keeps 183.8 mV past VDSAT plus 25 mV at sf, -40 C and more at ss, -40 C. The wide, short PMOS pair leaves M3a far from binding, as the plan's later probe found (R14).

5 Reference current
===================

The reference current follows VDD less two gate-source voltages over RB, where the paper's literal stack of four diodes follows VDD less four. benches/reference.sp reads I_ref from the four M6 fingers and, in the same run, the current of a stack of M10, M8, M6 and M4, each diode-connected at its drawn W and L. Table 6 gives both at the 15 points (``signoff sim signoff/ota.toml reference --schematic --at temp=-40,27,85`` on b6eb132).

.. list-table:: Table 6. Reference current beside the four-diode stack
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Point
     - I_ref (uA)
     - Supply (uA)
     - Supply / I_ref
     - Stack (nA)
   * - tt, -40 C
     - 0.690
     - 2.85
     - 4.12
     - 9.1
   * - tt, 27 C
     - 0.865
     - 3.56
     - 4.11
     - 162.4
   * - tt, 85 C
     - 1.009
     - 4.15
     - 4.11
     - 796.9
   * - ss, -40 C
     - 0.527
     - 2.17
     - 4.13
     - 1.8
   * - ss, 27 C
     - 0.682
     - 2.81
     - 4.12
     - 51.8
   * - ss, 85 C
     - 0.809
     - 3.33
     - 4.11
     - 324.6
   * - ff, -40 C
     - 0.906
     - 3.74
     - 4.12
     - 38.4
   * - ff, 27 C
     - 1.107
     - 4.55
     - 4.11
     - 462.9
   * - ff, 85 C
     - 1.272
     - 5.23
     - 4.11
     - 1776.6
   * - sf, -40 C
     - 0.582
     - 2.40
     - 4.12
     - 1.5
   * - sf, 27 C
     - 0.758
     - 3.12
     - 4.11
     - 44.8
   * - sf, 85 C
     - 0.902
     - 3.71
     - 4.11
     - 290.6
   * - fs, -40 C
     - 0.803
     - 3.31
     - 4.12
     - 48.5
   * - fs, 27 C
     - 0.976
     - 4.01
     - 4.11
     - 544.4
   * - fs, 85 C
     - 1.119
     - 4.61
     - 4.12
     - 1985.7

I_ref runs from 0.527 uA (ss, -40 C) to 1.272 uA (ff, 85 C), a spread of 2.4. The stack runs from 1.5 nA (sf, -40 C) to 1986 nA (fs, 85 C), a spread of about 1360, as the plan found for its smaller stack. The supply current stays at 4.11 to 4.13 times I_ref, against 4 in the plan's Table 4. The extra 3 % was not traced.

6 Noise
=======

The input noise density at 1 kHz is worst at ss, 85 C (128.6 nV/rtHz), and the folding sinks M4 and M5 give most of it, as the plan's review expected (R8). benches/noise_table.py runs the same noise analysis as the noise bench, takes ngspice's noise of each device at the output, sums the fingers of each device and refers them to the input. Table 7 gives each device's input-referred share at tt, 27 C, at ss, -40 C and at the worst point (``signoff sim signoff/ota.toml noise_table --schematic --at temp=-40,27,85`` on b6eb132). Each entry gives the density in nV/rtHz, its share of the noise power and the flicker part of the device's own noise.

.. list-table:: Table 7. Noise at 1 kHz by device
   :header-rows: 1
   :widths: 16 28 28 28

   * - Device
     - tt, 27 C
     - ss, -40 C
     - ss, 85 C
   * - M4
     - 64.3 (31.6 %, 50 %)
     - 63.1 (31.0 %, 51 %)
     - 71.4 (30.8 %, 43 %)
   * - M5
     - 64.2 (31.5 %, 50 %)
     - 63.0 (30.9 %, 51 %)
     - 71.2 (30.6 %, 43 %)
   * - M1
     - 36.6 (10.2 %, 52 %)
     - 36.2 (10.2 %, 52 %)
     - 40.6 (9.9 %, 45 %)
   * - M2
     - 36.5 (10.2 %, 52 %)
     - 36.2 (10.2 %, 52 %)
     - 40.5 (9.9 %, 46 %)
   * - M11
     - 27.9 (6.0 %, 34 %)
     - 29.3 (6.7 %, 37 %)
     - 33.5 (6.8 %, 30 %)
   * - M10
     - 27.7 (5.9 %, 33 %)
     - 29.2 (6.6 %, 37 %)
     - 33.2 (6.7 %, 30 %)
   * - M2a
     - 16.9 (2.2 %, 27 %)
     - 15.5 (1.9 %, 30 %)
     - 20.3 (2.5 %, 20 %)
   * - M1a
     - 16.8 (2.2 %, 27 %)
     - 15.5 (1.9 %, 30 %)
     - 20.3 (2.5 %, 21 %)
   * - M6
     - 3.6 (0.1 %, 99 %)
     - 5.6 (0.2 %, 99 %)
     - 3.7 (0.1 %, 99 %)
   * - M7
     - 3.6 (0.1 %, 99 %)
     - 5.5 (0.2 %, 99 %)
     - 3.7 (0.1 %, 99 %)
   * - M8
     - 2.7 (0.1 %, 85 %)
     - 2.7 (0.1 %, 86 %)
     - 3.0 (0.1 %, 80 %)
   * - M9
     - 2.4 (0.0 %, 85 %)
     - 2.5 (0.1 %, 86 %)
     - 2.7 (0.0 %, 79 %)
   * - M3
     - 0.2 (0.0 %, 50 %)
     - 0.1 (0.0 %, 51 %)
     - 0.2 (0.0 %, 44 %)
   * - M3a
     - 0.1 (0.0 %, 39 %)
     - 0.1 (0.0 %, 41 %)
     - 0.2 (0.0 %, 35 %)
   * - total
     - 114.4
     - 113.3
     - 128.6

The mirror gate areas were set from this table. M4 and M5 give three fifths of the noise power at every point, about half of it flicker noise, so they carry the largest gate area of the block, 1152 um2 each. The next contributors are the NMOS input pair and the PMOS mirror M10, M11, whose gate area of 216 um2 each lies well above the plan's 70 um2.

7 Slew rate
===========

benches/slew.sp drives the OTA in the feedback circuit of the paper's Section 4 with a feedback factor of 0.5 (10 pF from the output to INN and 10 pF from INN to the common mode) and a 0.3 V step each way at INP. The slew rate runs from 0.083 V/us (ss, -40 C) to 0.188 V/us (ff, 85 C) rising and from 0.082 to 0.185 V/us falling. The mean output current over the rising 20 to 80 % against the quiescent supply current, i_o/I_tot, lies between 0.373 and 0.395 at the 15 points (``signoff sim signoff/ota.toml slew --schematic --at temp=-40,27,85`` on b6eb132).

Equation (15) predicts 0.446 for the drawn q = 2/3 and theta = 8/6 (0.448 at theta = 1). The prediction assumes the paper's four-diode stack, whose node voltages follow the tail currents during slewing. The 1.8 V left branch holds nodes 6 and 10 through RB instead, so the measured ratio sits 12 to 16 % below the prediction. The ratio gates nothing.

8 Start-up and the reference loop
=================================

benches/startup.sp ramps VDD from 0 to 1.8 V in 1 ms and in 1 us from a state with every node at 0 V. At every one of the 15 points the supply current reaches its operating value with no start-up circuit, and the output ends at 0.900 to 0.901 V. After the slow ramp the current is within 1 % of its final value when the ramp ends, and after the fast ramp it settles within 3.7 us (ff, 27 C) to 8.4 us (ss, -40 C). No zero-current state appeared.

benches/loop_gain.py breaks the self-bias loop at the gates on node 6 (M3, M4, M5) and, in a second run, on node 10 (M3a, M10, M11). It keeps the loop closed at DC through a large inductor and restores the gate load with copies of the moved devices. Table 8 gives the loop at the two extreme points (``signoff sim signoff/ota.toml loop_gain --schematic --at temp=-40,27,85`` on b6eb132). Over all 15 points each loop crosses unity once, with a phase margin of 85.2 deg or more at node 6 and 80.8 deg or more at node 10.

.. list-table:: Table 8. Loop gain of the reference loop
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Point
     - Node
     - DC gain (dB)
     - Crossing (kHz)
     - Phase margin (deg)
     - Crossings
   * - ss, -40 C
     - 6
     - 23.6
     - 267
     - 87.1
     - 1
   * - ss, -40 C
     - 10
     - 16.7
     - 1261
     - 85.4
     - 1
   * - ff, 85 C
     - 6
     - 25.5
     - 476
     - 85.2
     - 1
   * - ff, 85 C
     - 10
     - 15.5
     - 1343
     - 80.8
     - 1

9 The M3 tail fault
===================

The specification's fault removes one finger of the M3 tail mirror. benches/m3_fault.py measures it on copies of the schematic in four readings (R3). Two are the drawn faults: one M3 finger less (q = 7/12) and one M4 finger less (q = 8/11). Two are the plan's readings for a 2:3 mirror of single units: M3 at a third (four fingers less, q = 1/3) and M4 equal to M3 (four fingers less, q = 1). Table 9 gives each reading over the 15 points (``signoff sim signoff/ota.toml m3_fault --schematic --at temp=-40,27,85`` on b6eb132).

.. list-table:: Table 9. The M3 tail fault in four readings
   :header-rows: 1
   :widths: 20 12 20 16 12 20

   * - Reading
     - Drawn q
     - Least gain (dB)
     - Largest drop (dB)
     - Out of sat.
     - Sizing check
   * - healthy
     - 0.667
     - 59.52 (sf, -40 C)
     - 
     - 0
     - pass
   * - one M3 finger less
     - 0.583
     - 58.91 (sf, -40 C)
     - 0.61
     - 0
     - fails on q
   * - one M4 finger less
     - 0.727
     - 59.47 (sf, -40 C)
     - 0.05
     - 0
     - fails on q
   * - M3 at a third
     - 0.333
     - 56.61 (sf, -40 C)
     - 2.92
     - 0
     - fails on q
   * - M4 equal to M3
     - 1.000
     - 58.75 (sf, -40 C)
     - 0.77
     - 0
     - fails on q and (9)

No reading falls below the dc_gain row's 55 dB at any point, and no device leaves saturation, so neither row catches the fault. The drop of 2.9 dB for q = 1/3 agrees with the plan's 2.1 to 3.4 dB. The sizing check catches every reading, through the drawn q, and LVS will catch a missing finger against the schematic. The layout issue therefore plants the drawn fault, one M3 finger less, which is the specification's own wording. Its dc_gain entry is expected to be a listed miss, and the design is not made weaker to keep a catch.

10 After extraction
===================

The drawn top cell (doc/ota_layout.rst) was extracted with its wiring capacitance and run through every bench of the plan's Table 9 at the 15 points. Table 10 gives each point, with the figure of merit of section 11 in the last column (signoff run signoff/ota.toml on 8f36054, the layout of f1c1986).

.. list-table:: Table 10. Extracted figures at each point
   :header-rows: 1
   :widths: 12 8 8 8 8 9 8 7 8 8 8 8

   * - Point
     - IDD (uA)
     - Gain (dB)
     - UGF (kHz)
     - PM (deg)
     - Noise (nV/rtHz)
     - Offset sigma (mV)
     - Out of sat.
     - Sat. margin (mV)
     - PSRR (dB)
     - CMRR (dB)
     - FoM
   * - tt, -40 C
     - 2.85
     - 60.0
     - 505
     - 64.9
     - 106.6
     - 1.04
     - 0
     - 34.5
     - 62.6
     - 98.7
     - 887
   * - tt, 27 C
     - 3.56
     - 60.8
     - 534
     - 63.8
     - 114.4
     - 0.98
     - 0
     - 33.3
     - 64.5
     - 96.0
     - 750
   * - tt, 85 C
     - 4.15
     - 60.9
     - 544
     - 63.1
     - 121.4
     - 0.96
     - 0
     - 28.3
     - 65.7
     - 94.2
     - 656
   * - ss, -40 C
     - 2.17
     - 59.8
     - 392
     - 65.6
     - 113.3
     - 1.11
     - 0
     - 38.4
     - 61.4
     - 98.3
     - 903
   * - ss, 27 C
     - 2.81
     - 60.7
     - 430
     - 64.7
     - 121.1
     - 1.04
     - 0
     - 37.0
     - 63.5
     - 96.8
     - 765
   * - ss, 85 C
     - 3.33
     - 60.8
     - 445
     - 64.1
     - 128.6
     - 1.03
     - 0
     - 32.7
     - 64.6
     - 95.2
     - 668
   * - ff, -40 C
     - 3.74
     - 60.2
     - 649
     - 63.6
     - 100.1
     - 0.95
     - 0
     - 29.3
     - 63.9
     - 98.1
     - 868
   * - ff, 27 C
     - 4.55
     - 60.9
     - 665
     - 62.7
     - 107.9
     - 0.90
     - 0
     - 27.9
     - 65.5
     - 94.9
     - 731
   * - ff, 85 C
     - 5.23
     - 60.9
     - 670
     - 61.9
     - 114.5
     - 0.88
     - 0
     - 21.7
     - 67.2
     - 92.6
     - 640
   * - sf, -40 C
     - 2.40
     - 59.5
     - 431
     - 65.7
     - 110.3
     - 1.12
     - 0
     - 38.0
     - 60.7
     - 99.3
     - 899
   * - sf, 27 C
     - 3.12
     - 60.4
     - 475
     - 64.8
     - 117.4
     - 1.04
     - 0
     - 36.2
     - 62.7
     - 99.2
     - 762
   * - sf, 85 C
     - 3.71
     - 60.4
     - 494
     - 64.1
     - 124.4
     - 1.02
     - 0
     - 31.6
     - 63.7
     - 97.5
     - 665
   * - fs, -40 C
     - 3.31
     - 60.5
     - 578
     - 63.6
     - 103.1
     - 0.95
     - 0
     - 29.6
     - 65.0
     - 95.1
     - 873
   * - fs, 27 C
     - 4.01
     - 61.2
     - 590
     - 62.6
     - 111.8
     - 0.90
     - 0
     - 28.7
     - 66.9
     - 92.4
     - 735
   * - fs, 85 C
     - 4.61
     - 61.2
     - 594
     - 61.9
     - 118.8
     - 0.89
     - 0
     - 20.9
     - 70.9
     - 88.8
     - 644

As under Table 4, the CMRR column is a lower bound, loosest at the ss and sf points and at -40 C. On the extracted netlist the rejection deck with Lfb at 1e12 H reads 15.9 dB more at sf, -40 C, 11.6 dB more at ss, -40 C and 0.2 dB more at fs, 85 C, the worst point (``signoff sim signoff/ota.toml rejection --at temp=-40,27,85`` on 87a73cc). The worst figure and the stretch row's verdict stand.

Against Table 4 of the schematic at the same points, the wiring moves the supply current by at most 0.19 % (ss, -40 C), the gain by no more than the schematic table's rounding, the unity-gain frequency by -0.86 % at most (ff, 27 C), the noise by 0.05 %, the least saturation margin by 0.05 mV, PSRR by 0.09 dB and CMRR by 0.06 dB. The phase margin falls by 3.9 degrees at most (fs, -40 C), from the wiring on the folding nodes and the output, and stays 6.9 degrees above its row at the worst point. No figure moves by 1 dB, 5 degrees or 10 %, except the offset sigma.

The offset sigma reads 0.88 to 1.12 mV after extraction against 0.72 to 0.92 mV on the schematic, up to 23 % more at ff, 85 C. The extracted netlist numbers its devices in another order, so the same seeds draw other mismatch samples, and all 15 points share each sample's draw. With 200 samples at ff, 85 C the two agree within 1.5 %: 0.835 mV extracted and 0.848 mV on the schematic (``signoff sim signoff/ota.toml offset --corner ff --at temp=85 --samples 200``, with and without ``--schematic``, on 8f36054). The move is therefore the draw of 30 samples, not the wiring.

The slew bench, which no row reads, gives 0.084 to 0.189 V/us rising and 0.085 to 0.190 V/us falling after extraction, against 0.083 to 0.188 and 0.082 to 0.185 V/us on the schematic, and i_o/I_tot of 0.375 to 0.401 against 0.373 to 0.395 (``signoff sim signoff/ota.toml slew --at temp=-40,27,85`` on c891d1b). The largest move is 2.7 %.

The stretch rows hold at every point but the area: the typical current is 3.56 uA (limit 4 uA), PSRR 60.7 dB at worst (sf, -40 C, limit 50 dB), CMRR 88.8 dB at worst (fs, 85 C, limit 70 dB), and the area 33132 um2 against 15000 um2.

11 Figure of merit
==================

The goal fom_mhz_pf_per_ma of signoff/ota.toml computes UGF x CL / supply current in MHz pF/mA, with CL = 5 pF, from the lowest unity-gain frequency and the highest supply current of the run. Those two come from different points (ss, -40 C and ff, 85 C), so the figure, 375.1, is a pessimistic bound (signoff run signoff/ota.toml on 8f36054). At each single point the FoM runs from 640 (ff, 85 C) to 903 (ss, -40 C), as Table 10 gives. Table 11 sets the worst figure beside the published ones, each with its supply and load.

.. list-table:: Table 11. Figure of merit beside the reference documents
   :header-rows: 1
   :widths: 40 16 14 14 16

   * - Amplifier
     - Supply
     - Load
     - FoM (MHz pF/mA)
     - Source
   * - this OTA, lowest UGF over highest current
     - 1.8 V
     - 5 pF
     - 375
     - signoff run on 8f36054
   * - this OTA, worst single point (ff, 85 C)
     - 1.8 V
     - 5 pF
     - 640
     - Table 10
   * - self-biased folded cascode op-amp
     - plus and minus 3 V
     - 1 pF
     - 163
     - "A Self-Biased High Performance Folded Cascode CMOS Op-Amp", Table 2
   * - conventional folded cascode
     - 1.2 V
     - 1 pF
     - 395
     - "Enhancing general performance of folded cascode amplifier by recycling current", Table 1
   * - recycling folded cascode
     - 1.2 V
     - 1 pF
     - 889
     - "Enhancing general performance of folded cascode amplifier by recycling current", Table 1

The published amplifiers run at megahertz to hundreds of megahertz with short devices, where this OTA runs at hundreds of kilohertz with long devices for noise and gain, so the comparison places the design rather than ranks it.

12 What was not run
===================

The crossing run and the 200-sample Monte Carlo run over the grid are later work. The studies run only under ``signoff sim``, because no row reads them. The noise table and the tap study read roles and the string by their nets, and ran on the extracted netlist at all 15 points on e122a9c: the noise table gives 128.62 nV/rtHz at ss, 85 C with the same shares as Table 7, and the drawn taps stay the best pair with 20.88 mV at fs, 85 C. The slew, start-up, loop-gain and M3-fault studies read the schematic's instance names and have not run on the extracted netlist.
