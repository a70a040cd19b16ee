* ------------------------------------------------------------------
* mim_no_capacitor.spice: the array's ports and nothing inside
* ------------------------------------------------------------------
.subckt mim_1_10 C1 C2 B
.ends mim_1_10
