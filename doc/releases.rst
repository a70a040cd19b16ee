.. ------------------------------------------------------------------
.. releases.rst: what each release holds and what ran
.. ------------------------------------------------------------------

=================
Eldgrain releases
=================

1 Release 0.1.0, the primitives
===============================

Release 0.1 holds the layout primitives on which the amplifiers stand. Each primitive renders its netlist from a Jinja2 template, draws its layout through a Magic Tcl script, and states its matching intent, which the geometric check proves from the drawn GDS and Magic's extraction. Table 1 lists the primitives and their test cells.

.. list-table:: Table 1. Primitives of release 0.1
   :header-rows: 1
   :widths: 30 20 50

   * - Primitive
     - Kit device
     - Test cells
   * - common-centroid differential pair with dummies
     - nfet_01v8, pfet_01v8_lvt
     - pair_n_small, pair_p_small, pair_n_ota, pair_p_ota
   * - ratioed current mirror from unit fingers
     - nfet_01v8, pfet_01v8_lvt
     - mirror_n_small, mirror_p_small, mirror_n_ota, mirror_p_ota (2:3), mirror3_n_small, mirror3_p_small, mirror3_n_ota, mirror3_p_ota (2:3:3)
   * - cascode stack
     - nfet_01v8, pfet_01v8_lvt
     - cascode_n_small, cascode_p_small, cascode_n_ota, cascode_p_ota
   * - guard rings
     - p-tap, n-well, deep n-well
     - ring_ptap_pair_n, ring_nwell_pair_p, ring_nwell_mirror_p, ring_dnwell_pair_n
   * - unit-cell MiM array
     - cap_mim_m3_1
     - mim_1_10, mim_1_100
   * - resistor string
     - res_xhigh_po_0p35
     - res_small, res_rb
   * - 3x3 PNP array
     - pnp_05v5_W3p40L3p40
     - pnp_3x3

1.1 Checks that ran
-------------------

``signoff run signoff/primitives.toml --release`` on the release commit 0f031fa ended SIGNOFF PASS. Table 2 gives its checks. The same run ended SIGNOFF PASS again on 1f41949, after the ring check's repairs of 7271ea9.

.. list-table:: Table 2. Sign-off of release 0.1
   :header-rows: 1
   :widths: 15 15 70

   * - Check
     - Result
     - Scope
   * - lock
     - pass
     - the copied limits equal the locked ones
   * - drc
     - 25 of 25
     - the kit's KLayout deck and Magic's full rules on every test cell
   * - lvs
     - 25 of 25
     - Magic extraction and netgen against the rendered netlists
   * - pex
     - 25 of 25
     - the extracted netlists that the benches simulate
   * - spec
     - 6 of 6 rows
     - pair_offset, mirror_ratio, cascode_match, resistor_taps, pnp_delta_vbe and mim_ratio at tt, ss (resistors and capacitors high) and ff (low), 27 C
   * - faults
     - 2 of 2
     - abba_to_aabb caught by the centroid check, ring_segment caught by the ring check

``.ci/run`` on a clean clone of 0f031fa ran ``make test``, with pytest (274 tests passed) and the geometric check on all 25 cells (every centroid and ring passed). On 1f41949, with the ring check's new cases, pytest held 337 tests.

1.2 Checks that did not run
---------------------------

Signoff did not run antenna rules or density rules, as no cell is a finished tile. Mismatch was not simulated, because no row of the primitives asks for samples. The guard-ring cells carry no bench, and their rows are DRC, LVS and the ring check. No LEF, symbol or model view belongs to this release, so the lef and rebuilt checks had nothing to judge. The locked corners of the primitives hold 27 C only.

1.3 Known limits
----------------

The MiM array's ratio as seen from its bottom plate depends on a routing rule fitted to Magic's extraction. C1's route runs over a C2 shield where C2 has 18 or more times C1's units, and the two test cells lie on either side of that threshold. A ratio near it should be checked with benches/mim.sp.

After the release, tests/test_mim_shield.py put the crossing between 1:48 and 1:76, so the threshold of 18 drew a losing shield at 1:24 and 1:48. The threshold is now 60. Neither test cell of the release changes its routing.
