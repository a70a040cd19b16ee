* offset: input offset in unity-gain feedback, one mismatch sample a run
* ------------------------------------------------------------------
* offset.sp: follower at VDD/2, output less input
* ------------------------------------------------------------------
* The follower's gain error adds about VDD/2 over the open-loop gain
* to every sample alike, so it leaves the sigma alone.

Vdd   vdd   0     {vdd}
Vcm   inp   0     {vdd/2}
Xdut  vdd   0     inp out out  ota
Cl    out   0     {cload}

.control
op
let vos = 1e3 * (v(out) - v(inp))
echo "vos_mv = $&vos"
.endc
.end
