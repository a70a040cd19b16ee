* pnp: delta VBE of the 3x3 PNP array
* ------------------------------------------------------------------
* pnp.sp: E1 against the eight E2 devices at equal currents
* ------------------------------------------------------------------
* Equal emitter currents into one device and into eight give a
* delta VBE of (kT/q) ln 8, so the error is the array's.

.param iemitter = 1u

Vdd   vdd   0   {vdd}

Xq    e1 e2 0 0   pnp_3x3
Ie1   vdd e1 {iemitter}
Ie2   vdd e2 {iemitter}

* thermal voltage at the run's temperature
Bvt   vt  0  v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
op
* against (kT/q) ln 8 at the run's temperature, in percent
let error = 100 * (v(e1) - v(e2)) / (v(vt) * ln(8)) - 100
echo "delta_vbe_error_pct = $&error"
.endc
.end
