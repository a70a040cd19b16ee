* ------------------------------------------------------------------
* mim_lib_without_tt.spice: a library with no typical corner
* ------------------------------------------------------------------
.lib ss
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include mim_parameters_cap_case.spice
.include mim_models_capacitors.spice
.endl ss
