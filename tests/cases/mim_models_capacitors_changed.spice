* ------------------------------------------------------------------
* mim_models_capacitors_changed.spice: area term alone, no bias
* ------------------------------------------------------------------
.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
.param wc = {w} lc = {l}
.param carea = {sw_cap_mim_ca*wc*lc}
cplate top bottom c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
