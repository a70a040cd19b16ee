# ------------------------------------------------------------------
# pnp_3x3_rings_cut.tcl: one base ring and one collector ring cut
# ------------------------------------------------------------------
# Applied to a drawn pnp_3x3 after loading it. A 0.5 um slice goes
# across the bottom side of the centre unit's n-tap base ring, and
# another across the outer bottom side of the p-tap collector mesh
# under the bottom middle unit.

# centre unit, base ring
box 8.800um 6.780um 9.300um 7.190um
erase nsc
erase mcon
erase nsd
erase li
erase m1

# bottom middle unit, collector ring
box 8.800um -0.905um 9.300um -0.495um
erase psc
erase mcon
erase psd
erase li
erase m1
