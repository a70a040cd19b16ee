* ------------------------------------------------------------------
* mim_lib_garbled_parameters.spice: MiM values that do not parse
* ------------------------------------------------------------------
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include mim_parameters_cap_garbled.spice
.include mim_models_capacitors.spice
.endl tt
