* ------------------------------------------------------------------
* mim_unknown_model.spice: a unit of a model the kit lacks
* ------------------------------------------------------------------
.subckt mim_1_10 C1 C2 B
XC1_0 C1 B nokit_cap W=4 L=4
XC2_0 C2 B nokit_cap W=4 L=4
.ends mim_1_10
