# ------------------------------------------------------------------
# mirror_p_small_split_gate.tcl: mutant 40, a D1 gate stub cut off
# ------------------------------------------------------------------
# Applied to a drawn mirror_p_small after loading it. The via1 from
# the D1 finger at x = 12.5 um to the G bus goes, and a second G label
# stands on the isolated stub.

# stub via
box 12.870um 2.990um 13.130um 3.250um
erase via1

# second label
box 12.870um 2.290um 13.130um 2.500um
label G c m1
