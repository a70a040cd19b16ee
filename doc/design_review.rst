.. ------------------------------------------------------------------
.. design_review.rst: findings of the plan's reviews, with their tests
.. ------------------------------------------------------------------

=============================
Eldgrain design review table
=============================

1 Scope
=======

The plan of the library has two sets of findings: the design review made before design work, and the cases of a second reading of the plan and the specification. This table keeps each finding that held for the plan, with its failing case, its severity, the fix in the design and the test or run that covers it. A finding whose test is not written yet keeps a ``review:`` row in signoff/pending, and the table says so.

Severity high means that a binding row, a required check or a release fails. Medium means that a stretch row, a margin or the CI time is at real risk.

The figures in the failing cases of Table 1 are estimates of "Design review of the plan" (Section 1, under the finding's number), made there by hand calculation and short ngspice runs before any design work. None of them is a run of this project. Each is replaced by the project's own run, with its name, when the study that covers the finding is made.

2 Design review
===============

Table 1 lists the findings of the design review made before design work (R1 to R11).

.. list-table:: Table 1. Design review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A two-row pair drawn AABB over BBAA keeps the whole array's centroid, so a check of the array alone passes a pair whose rows are broken.
     - high
     - The pair's intent marks its group as checked row by row, and the centroid check holds every row as well as the whole array.
     - tests/cases/pair_aabb_rows.json drawn by Magic in tests/test_drawn_cases.py (rows fail, array passes), the synthetic AABB case in tests/test_geometry.py, and the abba_to_aabb fault of signoff/primitives.toml, caught by ``make geometry``.
   * - R2
     - The saturation bench counts a dead tail as saturated and counts shorted dummies as unsaturated.
     - high
     - The sat bench skips devices whose drain and source are one net and counts cut-off devices as failing, judged by the current of all of a device's parallel fingers together.
     - tests/test_sat.py: the OTA's 28 dummies skipped (test_healthy_ota_has_every_device_saturated_and_skips_its_dummies), a cut-off tail failing M3 and the pair it feeds (test_cut_off_tail_fails_the_tail_and_the_pair_it_feeds), margins just inside and just past (test_margin_just_inside_and_just_past), current just above and below 1 % (test_cut_off_is_judged_by_current_alone, test_cut_off_reads_the_current_of_all_parallel_fingers), and missing or garbled netlists. The per-finger reading of the rule, first written, called the eight input fingers of the M3 fault cut off at 0.91 % each, 7.3 % as a device; the rule now reads the device, and test_cut_off_reads_the_current_of_all_parallel_fingers holds that case.
   * - R3
     - One finger less in M3 lowers the gain by only 2.1 to 3.4 dB (estimate of the plan's review, Section 1, R3), so the gain row may miss the tail fault.
     - high
     - The schematic study computes both readings of the fault at all 15 points, and lvs and the sizing check's drawn q catch either.
     - tests/test_sizing.py reads both readings from a flat netlist: one M3 unit less gives q = 1/3 and fails the drawn q, one M4 unit less gives q = 1 and fails the drawn q and constraint (9). benches/m3_fault.py (tests/test_m3_fault.py) ran four readings at all 15 points on b6eb132 (doc/ota_design.rst, section 9): q = 1/3 drops the gain by up to 2.9 dB to 56.6 dB, one M3 finger less by 0.6 dB, and no reading fails the gain or saturation row. The sizing check fails every reading. On the layout, tests/faults/m3_finger.patch takes one M3 finger out: lvs and the sizing check catch it, and the gain row reads 58.9 dB at sf, -40 C, a listed miss (signoff run signoff/ota.toml on f1c1986).
   * - R4
     - Views built after sign-off cannot be compared by [[rebuilt]] in the same run.
     - high
     - Views are written before sign-off, and the datasheet stays out of [[rebuilt]] with its own test.
     - The Makefile's stage order keeps views before sign-off. No view exists yet. Pending row review:R4.
   * - R5
     - An untied p-tap ring still extracts on VSS through the substrate.
     - medium
     - The tie is traced through drawn conductors only, never through the substrate or a well.
     - tests/cases/ring_untied_beside_tied.json in tests/test_rings.py (the untied ring fails, the tied one passes), the same case drawn by Magic in tests/test_drawn_cases.py (the extraction has one substrate node, the ring check fails the untied ring), and the ring_segment fault of signoff/primitives.toml, caught by ``make geometry``.
   * - R6
     - The PMOS tail has 0.14 to 0.18 V at sf and ss, -40 C, against a VDSAT of 0.11 to 0.19 V (estimate of the plan's review, Section 1, R6).
     - high
     - The sizing code checks the tail's headroom, and the PMOS pair sits in its own n-well, wide and short.
     - The own row tail_p_headroom holds M3a's VDS past VDSAT plus 25 mV at ss and sf, -40 C, and the sat bench holds every device at all 15 points. On the schematic (b6eb132) M3a keeps 183.8 mV at sf, -40 C (doc/ota_design.rst, section 4), and after extraction the same 183.8 mV, with the saturation row at 0 devices at all 15 points (signoff run signoff/ota.toml on f1c1986); tests/test_sat.py compares the tail margins with the node voltages.
   * - R7
     - The test branch's taps give 51.6 to 54.5 dB and M10 out of saturation at ff, 85 C (estimate of the plan's review, Section 1, R7).
     - high
     - Taps are chosen from simulated margins at both extreme points together.
     - benches/taps.py and ``python -m eldgrain.sizing taps`` choose the taps from margins at all 15 points together (R12), tested in tests/test_taps.py. On the schematic (b6eb132) the drawn taps are the best pair, with 20.9 mV past VDSAT plus 25 mV at fs, 85 C (doc/ota_design.rst, section 4). On the extracted OTA they stay the best pair, with 20.88 mV at fs, 85 C (``signoff sim signoff/ota.toml taps --at temp=-40,27,85`` and ``python -m eldgrain.sizing taps`` on e122a9c), and the saturation row reads 0 at all 15 points (signoff run signoff/ota.toml on f1c1986).
   * - R8
     - The folding mirrors dominate the input noise with the branch's 4/2 sizes.
     - high
     - Mirror gate areas are set from a per-device noise table.
     - benches/noise_table.py gives each device's share at all 15 points on b6eb132 (doc/ota_design.rst, section 6). M4 and M5 give three fifths of the noise power and carry 1152 um2 each, and the worst point is 128.6 nV/rtHz at ss, 85 C. On the extracted OTA the table reads roles from nets and gives the same worst point, 128.62 nV/rtHz at ss, 85 C, with M4 and M5 at 71.4 and 71.2 nV/rtHz, 30.8 and 30.6 % of the power (``signoff sim signoff/ota.toml noise_table --at temp=-40,27,85`` on e122a9c).
   * - R9
     - The weakest-point Gm of about 12 uS puts the front end's upper corner near 3.8 kHz (estimate of the plan's review, Section 1, R9).
     - medium
     - The PMOS pair moves toward weak inversion, and current is set with the upper-corner and typical-current rows side by side.
     - Not simulated yet. Pending row review:R9.
   * - R10
     - Cin/Cf of 100 gives 39.2 to 39.3 dB and band noise of 7.5 to 11.8 uVrms on the planned OTA (estimate of the plan's review, Section 1, R10).
     - medium
     - Cin/Cf comes from the closed-loop formula with the simulated A0 range, and band noise from the simulated spectrum.
     - Not made yet. Pending row review:R10.
   * - R11
     - Mismatch samples would run at the typical corner only.
     - medium
     - The locked offset row lists all five corners.
     - The locked limits carry the fix. On the schematic the row ran 30 samples at all 15 points (b6eb132), worst 0.92 mV at sf, -40 C. After extraction it ran 30 samples at all 15 points, worst 1.12 mV at sf, -40 C (signoff run signoff/ota.toml on f1c1986); the two runs draw different samples, as the extracted netlist numbers its devices in another order.

3 Second reading
================

Table 2 lists the cases of the second reading. Each case names the part it concerns.

.. list-table:: Table 2. Second reading
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The centroid check takes positions from gate areas only, so a MiM array with all Cf units along one edge, a resistor string or a PNP array would have no positions to compare.
     - high
     - The check takes each passive unit's centre from the device's own layer: the MiM top plate (capm), the resistor body (the poly resistor marker) and the one emitter inside a PNP's n-well base. A member with a device that has no such shape fails with ``has no position``, so such a group can never pass silently.
     - tests/test_passive_positions.py: a Cf unit on the edge of the Cin units fails and the centred one passes, resistor halves AABB fail and ABBA pass, a corner PNP emitter fails and the centre one passes, a MiM unit without a top plate has no position. The built arrays mim_1_10, mim_1_100, res_small, res_rb and pnp_3x3 pass ``make geometry``.

4 Review of the passive positions
=================================

The change that gives passive units a position (second reading, case 1) alters the geometric check of the plan's Section 3.1, so it went to one fresh reviewer who saw only the issue, the plan and the change, and wrote failing cases. Table 3 lists the findings and what was done with each.

.. list-table:: Table 3. Findings on the passive positions
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test
   * - 1
     - The resistor body was the 66/13 marker alone. Bars moved inside wide markers passed with their real centroids 300 nm apart (the drawn case of test_resistor_body_is_the_poly_under_the_marker, whose B bars sit 300 nm inside their markers), and one marker over four bars raised an error.
     - high
     - The body is the poly (66/20) under the marker, as Magic's resistor type is.
     - test_resistor_body_is_the_poly_under_the_marker, test_one_marker_over_four_bars_passes
   * - 2
     - The PNP base was the whole merged n-well, so bases in one well held several emitters and a good array raised an error.
     - high
     - The base is the n-well under the PNP marker (82/44), one per device. A base with several emitters stays an error.
     - test_pnp_bases_in_one_well_take_their_markers, test_pnp_base_with_two_emitters_is_an_error
   * - 3
     - A MiM unit whose extraction point lay over a transistor gate was refused as a gate named twice.
     - high
     - Passive devices skip the gate-area lookup.
     - test_mim_unit_over_a_gate_keeps_its_plate
   * - 4
     - A top plate that no device line named, or an .ext of another scale, passed or read as a centroid miss.
     - high
     - Every passive shape must name exactly one device and every passive device exactly one shape, else the GDS and the .ext are refused as not of one layout.
     - test_top_plate_named_by_no_device_is_an_error, test_mim_unit_without_a_top_plate_is_an_error, test_resistor_without_a_body_is_an_error
   * - 5
     - Two equiv lines naming each other renamed the selector away from the device's name.
     - low
     - All names of a joined node map to one name, for selectors and device nets alike.
     - test_equiv_cycle_keeps_one_name, test_member_selects_by_a_second_label
   * - 6
     - Two resistor models on one body were both placed there.
     - low
     - Shapes are recorded per shape layer, not per model.
     - test_two_resistor_models_on_one_body_are_an_error

5 Fault hunt in the ring check
==============================

The ring check is the only check that sees an open or untied ring (design review R5), so it went to one fresh reviewer who saw the issue, the plan, the design review and the code, and wrote failing cases. tests/test_ring_cases.py keeps every case. Table 4 lists the findings and what was done with each.

.. list-table:: Table 4. Findings on the ring check
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test
   * - 1
     - A ring strapped to its own piece of metal with a VSS text passed as tied, while the VSS port sat on a separate rail.
     - high
     - The port's label text must sit on exactly one net, and the ring must reach that net.
     - test_local_label_without_port_connection_is_untied
   * - 2
     - A ring nested inside a second ring of the same layer could not pass, as both were candidates.
     - high
     - The ring is the innermost free hole that holds every guarded device, and each intent entry takes its own hole.
     - test_nested_ring_of_same_layer_passes, test_nested_rings_each_named_in_intent
   * - 3
     - Two rings sharing one wall failed with two holes.
     - medium
     - One hole that holds every guarded device is enough.
     - test_two_rings_sharing_one_wall
   * - 4
     - A guarded device outside the ring's bounding box read as ring missing.
     - medium
     - A ring whose hole holds some of the guarded devices is reported with the devices outside.
     - test_gate_outside_ring_bbox_says_device_outside
   * - 5
     - Ring bars meeting at one corner point counted as closed.
     - medium
     - Shapes are merged with minimum coherence, so a corner point joins nothing.
     - test_ring_bars_meeting_at_one_point_are_open
   * - 6
     - A licon or via that only touched a tap or a metal edge tied the ring.
     - medium
     - Cuts are shrunk by one database unit before they join layers.
     - test_licon_abutting_tap_does_not_tie, test_via2_abutting_met3_does_not_tie
   * - 7
     - A licon on poly over the tap tied the ring.
     - low
     - A licon over poly joins nothing in the trace.
     - test_licon_on_poly_over_tap_does_not_tie
   * - 8
     - A ring around a resistor string or a PNP array could not pass, as guards held gate areas only.
     - medium
     - Guards take each device's position, so passive units count.
     - test_ring_around_resistors_passes, test_ring_guarding_all_around_passives_passes
   * - 9
     - Guards of all ignored a passive unit outside the ring.
     - medium
     - All means every device with a position, read from the extraction.
     - test_guards_all_counts_a_passive_outside_the_ring

6 Findings of the schematic probe
=================================

"Design review of the plan" (Section 2) adds three findings of a schematic probe of the whole OTA, made apart from the project's own work. Table 5 gives each with the run or test that covers it here.

.. list-table:: Table 5. Findings of the schematic probe
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - Taps chosen at two extreme points left M8 20 mV out of saturation at fs, 85 C (figure of the probe, "Design review of the plan", Section 2).
     - high
     - The taps are chosen from simulated margins at all 15 points together, after the sizes.
     - benches/taps.py and ``python -m eldgrain.sizing taps`` rank every pair of taps near the drawn one over all 15 points (tests/test_taps.py); on the schematic (b6eb132) the drawn taps 20 and 45 are the best pair. On the extracted OTA the saturation row reads 0 devices at all 15 points (signoff run signoff/ota.toml on f1c1986).
   * - R13
     - A rule calling VGS more than 0.2 V below VTH cut off fails a working weak-inversion PMOS pair.
     - high
     - Cut-off is judged by drain current alone, below 1 % of the supply current, over all of a device's parallel fingers.
     - tests/test_sat.py: test_weak_inversion_device_carrying_its_current_is_saturated, test_cut_off_is_judged_by_current_alone and test_cut_off_reads_the_current_of_all_parallel_fingers. On the extracted OTA, whose PMOS pair runs in weak inversion, the saturation row reads 0 at all 15 points (signoff run signoff/ota.toml on f1c1986).
   * - R14
     - The plan named M3a as the binding headroom; the probe found other devices binding.
     - low
     - The headroom row of M3a stays, and the sat bench reports the worst margin over every device and point.
     - benches/sat.py prints worst_margin_mv and the binding device at each point. On the extracted OTA the least margin is 20.9 mV past VDSAT plus 25 mV, on M10 at fs, 85 C, as on the schematic, and M3a keeps 183.8 mV at sf, -40 C at ss and sf, -40 C (signoff run signoff/ota.toml on f1c1986).

7 Review of the OTA floorplan
=============================

The floorplan of the OTA's layout (doc/ota_layout.rst) went to one fresh reviewer before drawing, who saw only the layout issue, the plan and the floorplan, and hunted faults with failing cases, by hand and with short ngspice, netgen and Magic runs of the reviewer's own. Table 6 lists the findings and what was done with each. The reviewer's figures are marked as such.

.. list-table:: Table 6. Findings on the OTA floorplan
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A dummy gate between the A and B units of a cascode row is a device from fold_n1 to fold_n2 (fold_p1 to fold_p2). It carries picoamperes, so the sat bench counts four cut-off devices at every point, and a template without them fails LVS.
     - high
     - The cascode row breaks its diffusion where an A unit meets a B unit (a BREAK gate of rows.py draws no poly and cuts the diffusion). No device lies between the two sources.
     - tests/test_primitives.py: test_cascode_pair_breaks_between_the_two_sources, test_break_cuts_the_diffusion_and_draws_no_gate, test_break_narrower_than_the_diffusion_spacing_is_refused. LVS matches 190 devices and the saturation row reads 0 at all 15 points (signoff run signoff/ota.toml on f1c1986).
   * - 2
     - netgen keeps a dummy whose pins are all on one net, so a template that leaves out dummies fails LVS.
     - medium
     - The template lists every dummy with its nets: 28 MOS dummies (row ends of the pairs, mirrors and cascode rows, and the centre unit of each mirror row) and the string's 2.
     - LVS matches (signoff run signoff/ota.toml on f1c1986). tests/test_sat.py counts the 28 dummies that the sat bench skips.
   * - 3
     - The n-tap ring of pair_p is on tail_p, which carries no port label, so the tie cannot be traced to a label.
     - medium
     - tail_p, like every net of the channel, is labelled on its trunk. The ring check traces the tie to that label.
     - build/geometry/ota.txt: ring_pair_p closed and tied. No drawn case of an untied tail_p ring was added; the untied case of R5 covers the trace.
   * - 4
     - One M3 finger less gives q = 7/12 and about 0.6 dB, not the plan's 2 to 3.5 dB for q = 1/3, and cutting a finger out of its unit would short tail_n to VSS.
     - medium
     - tests/faults/m3_finger.patch ties the gate of one M3 finger to VSS over the whole diffusion, the reading "one M3 finger less" of the sizing issue's fault study.
     - Faults m3_finger_lvs and m3_finger_sizing catch it; m3_finger_gain gives 58.9 dB at sf, -40 C and is a listed miss (signoff run signoff/ota.toml on f1c1986).
   * - 5
     - One 430 um row of 2:3:3 units puts the area row out of reach, and a row of nine units with a dummy unit at its centre does hold two odd counts on one centroid.
     - medium
     - Each tail mirror is two rows of 2:3:3 units round a centre dummy unit, the second row back to front (mirror.centred). The OTA's box went from 435 x 103 um to 260 x 127 um. The mirror lengths were not shortened.
     - tests/test_primitives.py: test_centred_order_puts_every_device_on_the_centre and its refusals; build/geometry/ota.txt passes every row. The stretch row area still misses at 33132 um2 (misses:ota_area).
   * - 6
     - With the PMOS pair's 14 um fingers and one ring, p-diffusion could lie more than about 14.8 um from an n-tap (LU.3, the reviewer's estimate).
     - medium
     - Each row of the library's arrays carries its own tap strip on the bulk, so every finger has a tap at its end.
     - signoff's drc, with Magic's full rules and the kit's KLayout deck, finds nothing on the OTA (signoff run signoff/ota.toml on f1c1986).
   * - 7
     - The floorplan did not say how the mirror bands reach the channel.
     - low
     - The trunks run down over the NMOS mirror and up over the PMOS mirror, whose straps send metal4 lines to them. doc/ota_layout.rst says so.
     - build/geometry/ota.txt and LVS (signoff run signoff/ota.toml on f1c1986).
   * - 8
     - Lines of node 6, node 10 and both inputs cross the output trunk, about 0.08 fF each (the reviewer's estimate).
     - low
     - Section 3.3 of doc/ota_layout.rst now gives the crossings and the extracted coupling.
     - The extraction gives 0.44 fF from OUT to n6, 0.33 fF to n10, 0.29 fF to INP and 0.07 fF to INN (doc/ota_layout.rst, section 5).
   * - 9
     - The two halves' lines end on neighbouring trunks with different neighbours, so their coupling differs.
     - low
     - Not changed. The extraction of each pair of halves is given instead.
     - doc/ota_layout.rst, section 5: INP 113.9 fF against INN 114.7 fF, fold_n1 168.0 against fold_n2 169.2, fold_p1 131.2 against fold_p2 131.3.
   * - 10
     - The string's intent checks its two halves, while the biases hang on the sections between its taps.
     - low
     - Not changed. The string keeps the plan's intent (Table 6 of the plan, interleaved halves).
     - Left as found; named in doc/ota_layout.rst, section 2.4.
   * - 11
     - The node capacitances quoted in the floorplan mixed full oxide and simulated gate loads.
     - low
     - The floorplan no longer quotes gate loads. It gives the extracted wiring on nodes 6 and 10.
     - doc/ota_layout.rst, section 3.3.

8 Findings of the fault runs
============================

Planting the node-6 fault of the specification on the extracted OTA contradicted one line of the plan. Table 7 gives the finding.

.. list-table:: Table 7. Findings of the fault runs
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The plan's Table 11 gives the node-6 fault a shunt option in [spice], so that the floating gate is defined. In signoff's HSPICE-compatible ngspice, rshunt of 1e10, 1e11, 1e12 and 1e15 ohm each put the healthy offset sigma past 3 mV at 1 to 5 of the 15 points, through samples that settle on false operating points, and 1e10 also lowers the gain by 0.6 dB. ngspice's KLU solver with 1e15 ohm did no better and runs no noise analysis. A gmin of 1e-10 lowered the healthy gain by 0.45 dB and 1e-9 by 3.9 dB, as gmin loads the junctions of the high-impedance nodes and not the floating gate.
     - high
     - No shunt option is given. ngspice finds the floating gate's operating point through its transient start, and the fault is caught by the saturation and noise rows. The gain, UGF and phase-margin rows give no value under the fault, and the missing option stands in signoff/pending (faults:node6_shunt).
     - doc/ota_layout.rst, section 6, Table 4 (``signoff run signoff/ota.toml --only spec`` on copies of 8f36054, and whole runs on a copy of 664dfe1 for gmin); faults node6_saturation and node6_noise of signoff/ota.toml.


9 Fault hunt in the repairs of the OTA review
=============================================

The review of the OTA found own checks that passed bad input, rings that no check read and a first run that stopped. Its repairs change stage 5 of the plan's Table 1, since the extraction for the geometric check now reads the GDS rather than the .mag. The change went to one fresh reviewer who saw only the issue, the plan and the change, and who ran a failing case for each finding. Table 8 lists the findings and what was done with each.

.. list-table:: Table 8. Findings on the repairs of the OTA review
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Every M3 finger's source moved from VSS to a floating net. A role was found by its gate and one diffusion, so the fingers still counted and the sizing check printed PASS.
     - high
     - Each role of the sizing check names its gate and both diffusion nets, in either order. A finger on a role's gate that joins another pair of nets is an error that names it.
     - tests/test_sizing.py, the floating source of every role, and the roles held equal to the nets of eldgrain/blocks/ota.py.
   * - F2
     - A sizes file that holds together but is not the design point (q = 0.5 with 16 mirror fingers, tails of width 2, taps 1 and 47) rendered in both block paths with no word, and the faults' clean copies then build another design.
     - medium
     - Both block paths take the design point of eldgrain/sizing.py alone and name the first field that differs from it.
     - tests/test_sizes_file.py, test_sizes_that_hold_together_must_be_the_design_point.
   * - F3
     - A line ``.incl FILE`` before the cell. ngspice 45 reads every keyword that starts with ``.inc`` or ``.lib`` as an include, and the check refused only the three whole words.
     - medium
     - Any card whose keyword starts with ``.inc`` or ``.lib`` is refused.
     - tests/test_sizing.py, ``.incl``, ``.inclx`` and ``.libr``.
   * - F4
     - Every M5 finger written ``W=8.0u L=12.0u``. The kit sets scale=1.0u, so ngspice reads 8e-12 m and stops, while the check read 8 um and passed.
     - medium
     - W and L must be plain decimal numbers, as the template, Magic and signoff write them.
     - tests/test_sizing.py, unit suffixes and numbers that Python alone reads.
   * - F5
     - Every M5 line written as W = 4 with m = 2. The check compared W times m and counted lines, so the partner test passed a device of other fingers.
     - low
     - A line with m = 2 counts as two fingers of its own W in the finger counts and the W and L pairs.
     - tests/test_sizing.py, m on a partner and on the tails.
   * - F6
     - The AABB GDS copied over the built pair_n_ota.gds with the ABBA .ext kept, then the check run by hand or make run with the GDS older than the .ext. Count, models and positions agree, so the centroid check passed.
     - medium
     - The extraction script hashes the GDS with tcllib's sha256 in Magic before it reads the file and again after extraction, and writes build/ext/CELL.gds.sha256. The check hashes the GDS it reads and refuses a digest that is missing, garbled, of another file or of other content.
     - tests/test_drawn_cases.py, the AABB GDS over an ABBA extraction drawn by Magic; tests/test_geometry.py, every garbled digest and one that differs in its last digit.
   * - F7
     - The .ext of every cell tried against the GDS of every other cell. Two pairs passed, because the port test held the .ext's ports to be among the GDS's labels and not equal to its ports.
     - low
     - The check reads a GDS text as a port where Magic's ``gds read`` makes it one (on a pin shape of its own material), and holds the .ext's ports equal to those both ways.
     - tests/test_drawn_cases.py, the review's two pairs drawn by Magic; tests/test_geometry.py, texts beside, past and off a pin.
   * - F8
     - A taps folder with one point, or a point folder without its log. The tap choice ranked what it found and printed PASS.
     - medium
     - The tap choice needs all 15 points of the grid, each with its command.log, and fails a missing, repeated or unknown point.
     - tests/test_taps.py, one point, 14 points, a point without its log.
   * - F9
     - The README's first-run section named a section of times that did not exist, and its one time was the review's figure for e71ac9c.
     - low
     - README section 12 gives the times of the current commit's own runs.
     - README section 12.
   * - F10
     - A tap figure with leading blanks was passed over, so a failing margin could stand in a log beside a passing one.
     - low
     - Each line is stripped first, and any line that holds ``taps_`` must parse.
     - tests/test_taps.py, an indented figure.
   * - F11
     - M3 drawn as 4 fingers of W = 16 in place of 8 of W = 8. The drawn q held through beta and the check passed, though the plan draws the 2:3 ratio in unit fingers of one size.
     - low
     - Every finger of M3 and M4, and of M3a and M10, must share one W and L.
     - tests/test_sizing.py, a wide tail finger and one of another length.

The reviewer's cases that failed as they should are not repeated here: the healthy netlists and ``make sizing``, the one-line errors of the commands, the .ext of another cell in 54 of 56 pairings, ``make geometry`` after the AABB GDS with ordinary file times, and a cut inner wall of the PNP array's collector rings.

The designers found two more weaknesses while making the repairs. A finger whose gate lay on no role's net, as the M3-finger fault draws it, was passed over like a dummy and showed only in the finger counts and q. The sizing check now fails it as a finger of no role unless its drain and source are one net (tests/test_sizing.py, test_a_finger_of_no_role_fails). The taps grid is written in eldgrain/sizing.py and must follow the locked corners by hand, which is left as it is.


10 Fault hunt in the repairs of the first-user review
=====================================================

A first use of 9141800 found that `make` built nothing, that the block paths refused a second design point and the sizing check a series stack, that an extraction of a parent could write over a child's .ext unseen, that the extraction needed tcllib, and that own checks passed inputs which ngspice refuses. The repairs add named design points and series stacks to the sizing code and move the extraction for the geometric check into a Python step. The change on 88c6bb1 went to one fresh reviewer who saw only the issue, the plan and the change, and who ran a failing case for each finding. Table 9 lists the findings and what was done with each, on b044a14.

.. list-table:: Table 9. Findings on the repairs of the first-user review
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Every M3 finger drawn as 11.5 um and 0.5 um in series. The check read each stack as one finger of L = 12 and printed PASS at q = 0.667, where the reviewer's operating point of the OTA as a follower at tt, 27 C gave 0.57 from the M3 and M4 finger currents. Every M5 finger drawn as 6 um and 6 um against single 12 um fingers of M4 passed as M4's partner.
     - high
     - The fingers of a stack must share L as well as model, gate, bulk, W and multiplier. A stack keeps the count of its fingers, and tail units and partners are compared by W, the L of one finger and that count.
     - tests/test_sizing.py, an uneven stack in both orders, stacked M5 against single M4, stacked M3 against single M4, every node-6 finger as equal halves.
   * - G2
     - The issue's second design point (M4 at 18 fingers) renders, but its layout stops with "9 units do not divide into 2 rows", and M4 at 24 fingers stops at the centred mirror's twelve units.
     - medium
     - Not repaired. The OTA generator draws each tail mirror as two rows round a dummy unit, which holds M4 and M10 at 12 fingers. The README says so, and the case stays a listed miss.
     - tests/test_sizes_file.py, test_review_point_is_drawn (strict xfail); misses:second_point_layout in signoff/pending.
   * - G3
     - A point with M4 at L = 30 um was written, rendered and laid out as single fingers, which ngspice and the sizing check refuse, while the README said such a point becomes a series stack.
     - medium
     - The sizing code refuses a point with a W or L outside its model's bins, naming that the template draws no series stack yet. The README is corrected.
     - tests/test_sizing.py, garbled design points just past each bin and a point at each edge.
   * - G4
     - A form feed after a comment in front of one M3 finger. Python broke the line there and counted 8 fingers, ngspice read the finger as comment and simulated 7. A no-break space before L= passed the check and stopped ngspice.
     - medium
     - A newline alone ends a line, fields split at ASCII blanks alone, and a byte that is not UTF-8 is refused, in the sizing check, the taps reader and the sat bench.
     - tests/test_sizing.py, four line breaks after a comment, a no-break space before W= and L=, CRLF line ends, a byte that is not UTF-8; tests/test_sat.py and tests/test_taps.py, the same in their readers.
   * - G5
     - A string segment of L in Arabic-Indic digits, or with its body net left out, passed the check and stopped ngspice.
     - low
     - A kit passive is read as the combined library's subcircuit takes it, with its count of nets, its parameters and ngspice's m, each a plain ASCII number.
     - tests/test_sizing.py, seven bad segments, three bad MiM lines, every parameter taken, and the table read against the combined library.
   * - G6
     - A parent cell with a sub-cell fails the geometric check ("the extraction has subcells"), and the extraction keeps no child .ext of the parent's own GDS.
     - low
     - Not repaired here. The front end is laid out whole with the OTA as a sub-cell, so its issue must give the geometric check a flat extraction of the parent or a record of each child's .ext bound to the parent's digest.
     - none yet.
   * - G7
     - README section 2.1 still gave the review's time for e71ac9c.
     - low
     - `make` on a clean clone of 88c6bb1 pinned to two cores took 19 s for the environment and 374 s to build and sign off.
     - README section 2.1.
   * - G8
     - Most cases of the issue's section 6 are written by the tests from the rendered netlist, not kept as files in tests/cases/.
     - low
     - Not changed. The cases edit the netlist that the template renders for the design point, so they follow the design point. Inputs that are files of their own, such as the front-end deck and the Tcl fragments of drawn cases, are in tests/cases/.
     - tests/test_sizing.py, tests/test_sat.py, tests/test_taps.py.

The reviewer's cases that held are not repeated here: the default goal, four design points built side by side and one of them drawn and checked, hand-edited sizes files refused on both block paths, the issue's split node-6 fingers, every kind of touch on a stack's inner net, the sat bench on stacked and uneven netlists, the bins against the combined library, the front-end deck, the extraction's scratch folder and two digests, a clone under a folder whose name holds a blank, and .ci/run.

The designers found three more weaknesses while making the repairs, and left them for the front end's issue. The taps and M3-fault studies judge each finger alone and decode ngspice's output strictly, and the noise table labels a stacked finger as a dummy, so none of them reads a stacked design point yet. The sizing check does not read the files that a deck's top-level .include lines name, so a second definition of the cell there goes unseen.
