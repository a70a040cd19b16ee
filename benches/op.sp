* op: quiescent supply current of the OTA
* ------------------------------------------------------------------
* op.sp: supply current in unity-gain feedback at VDD/2
* ------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Vcm   inp   0     {vdd/2}
Xdut  vdd   0     inp out out  ota
Cl    out   0     {cload}

.control
op
let idd = -1e6 * i(vdd)
echo "idd_ua = $&idd"
.endc
.end
