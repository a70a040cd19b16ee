# ------------------------------------------------------------------
# res_small_ring_untied.tcl: the SUB port moved off the p-tap ring
# ------------------------------------------------------------------
# Applied to a drawn res_small after loading it. The SUB label leaves
# the ring's top side and stands on a loose metal1 square outside the
# ring, so the ring reaches no SUB label.

box -1.410um 9.600um 5.910um 10.010um
erase labels

box 7.000um 0.000um 8.000um 1.000um
paint m1
label SUB c m1
