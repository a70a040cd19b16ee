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
     - tests/test_sat.py: the OTA's 12 dummies skipped (test_healthy_ota_has_every_device_saturated_and_skips_its_dummies), a cut-off tail failing M3 and the pair it feeds (test_cut_off_tail_fails_the_tail_and_the_pair_it_feeds), margins just inside and just past (test_margin_just_inside_and_just_past), current just above and below 1 % (test_cut_off_is_judged_by_current_alone, test_cut_off_reads_the_current_of_all_parallel_fingers), and missing or garbled netlists. The per-finger reading of the rule, first written, called the eight input fingers of the M3 fault cut off at 0.91 % each, 7.3 % as a device; the rule now reads the device, and test_cut_off_reads_the_current_of_all_parallel_fingers holds that case.
   * - R3
     - One finger less in M3 lowers the gain by only 2.1 to 3.4 dB (estimate of the plan's review, Section 1, R3), so the gain row may miss the tail fault.
     - high
     - The schematic study computes both readings of the fault at all 15 points, and lvs and the sizing check's drawn q catch either.
     - tests/test_sizing.py reads both readings from a flat netlist: one M3 unit less gives q = 1/3 and fails the drawn q, one M4 unit less gives q = 1 and fails the drawn q and constraint (9). benches/m3_fault.py (tests/test_m3_fault.py) ran four readings at all 15 points on b6eb132 (doc/ota_design.rst, section 9): q = 1/3 drops the gain by up to 2.9 dB to 56.6 dB, one M3 finger less by 0.6 dB, and no reading fails the gain or saturation row. The sizing check fails every reading.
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
     - The own row tail_p_headroom holds M3a's VDS past VDSAT plus 25 mV at ss and sf, -40 C, and the sat bench holds every device at all 15 points. On the schematic (b6eb132) M3a keeps 183.8 mV at sf, -40 C (doc/ota_design.rst, section 4); tests/test_sat.py compares the tail margins with the node voltages. The extracted run is not made yet. Pending row review:R6.
   * - R7
     - The test branch's taps give 51.6 to 54.5 dB and M10 out of saturation at ff, 85 C (estimate of the plan's review, Section 1, R7).
     - high
     - Taps are chosen from simulated margins at both extreme points together.
     - benches/taps.py and ``python -m eldgrain.sizing taps`` choose the taps from margins at all 15 points together (R12), tested in tests/test_taps.py. On the schematic (b6eb132) the drawn taps are the best pair, with 20.9 mV past VDSAT plus 25 mV at fs, 85 C (doc/ota_design.rst, section 4). The extracted run is not made yet. Pending row review:R7.
   * - R8
     - The folding mirrors dominate the input noise with the branch's 4/2 sizes.
     - high
     - Mirror gate areas are set from a per-device noise table.
     - benches/noise_table.py gives each device's share at all 15 points on b6eb132 (doc/ota_design.rst, section 6). M4 and M5 give three fifths of the noise power and carry 1152 um2 each, and the worst point is 128.6 nV/rtHz at ss, 85 C. The extracted run is not made yet. Pending row review:R8.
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
     - The locked limits carry the fix. On the schematic the row ran 30 samples at all 15 points (b6eb132), worst 0.92 mV at sf, -40 C. The extracted run is not made yet. Pending row review:R11.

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
