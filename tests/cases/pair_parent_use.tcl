# ------------------------------------------------------------------
# pair_parent_use.tcl: pair_n_small placed as a sub-cell
# ------------------------------------------------------------------
# Appended to a parent cell's script, run beside pair_n_small.mag.

box 0um 0um 0um 0um
getcell pair_n_small
