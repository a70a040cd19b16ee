* ------------------------------------------------------------------
* mim_lib_model_changed.spice: a model without the width bias
* ------------------------------------------------------------------
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include mim_parameters_cap_case.spice
.include mim_models_capacitors_changed.spice
.endl tt
