* ------------------------------------------------------------------
* mim_models_capacitors.spice: MiM subcircuit with a width bias
* ------------------------------------------------------------------
.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
.param wc = {w+sw_cap_mim_dw*1e6} lc = {l+sw_cap_mim_dw*1e6}
.param carea = {sw_cap_mim_ca*wc*lc}
cplate top bottom c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
