# ------------------------------------------------------------------
# res_rb_ring_cut.tcl: one side of the string's p-tap ring cut
# ------------------------------------------------------------------
# Applied to a drawn res_rb after loading it. Everything of the ring
# goes in a 0.5 um slice across its bottom side, clear of the dummy
# stubs at x = 0.175, 8.475 and 16.775 um. The ring stays tied
# round the other three sides.

box 4.000um -5.170um 4.500um -4.760um
erase psc
erase mcon
erase psd
erase li
erase m1
