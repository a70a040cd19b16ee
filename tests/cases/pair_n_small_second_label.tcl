# ------------------------------------------------------------------
# pair_n_small_second_label.tcl: a second label on the S pin
# ------------------------------------------------------------------
# Applied to a drawn pair_n_small after loading it. A metal3 label
# SRC, no port of its own, stands on the S strap inside its pin box,
# so the GDS carries two texts on the one pin.

box 15.750um -0.600um 16.250um 0.000um
label SRC c m3
