* ------------------------------------------------------------------
* mim_lib_case.spice: a small library in the kit's layout
* ------------------------------------------------------------------
.lib ss
.param corner_factor=1
.endl ss

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include mim_parameters_cap_case.spice
.include mim_models_capacitors.spice
.endl tt
