* ------------------------------------------------------------------
* mim_lib_missing_parameters.spice: names a file that is absent
* ------------------------------------------------------------------
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include mim_parameters_cap_absent.spice
.include mim_models_capacitors.spice
.endl tt
