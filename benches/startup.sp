* startup: start-up of the self-biased OTA from a supply ramp
* ------------------------------------------------------------------
* startup.sp: slow and fast supply ramps of the OTA
* ------------------------------------------------------------------
* Each run starts from its operating point at VDD = 0, every node at
* 0 V, so a zero-current state would hold the supply current near 0.
* Ecm keeps the input at half the supply while it rises.

* Trapezoidal steps ring on the supply current by 1 % peak to peak
* at the settled point; Gear's do not.
.option method = gear
.param  ramp   = 1m

Vdd   vdd   0     pwl(0 0 {ramp} {vdd})
Ecm   inp   0     vdd 0 0.5
Xdut  vdd   0     inp out out  ota
Cl    out   0     {cload}

.control
* ------------------------------------------------------------------
* Slow ramp, 1 ms
* ------------------------------------------------------------------
let ramp_end = 1e-3
tran 1u 2m
let last = length(time) - 1
let current = -1e6 * i(vdd)
let idd = current[last]
let out = v(out)[last]
* last time outside 1 % of the final current
let outside = abs(current - idd) gt 0.01 * abs(idd)
let late = vecmax(time * outside) - ramp_end
let settle = 0.5e6 * (late + abs(late))
echo "startup_slow_idd_ua = $&idd"
echo "startup_slow_settle_us = $&settle"
echo "startup_slow_out_v = $&out"

* ------------------------------------------------------------------
* Fast ramp, 1 us
* ------------------------------------------------------------------
alterparam ramp = 1u
reset
let ramp_end = 1e-6
tran 0.2u 0.5m
let last = length(time) - 1
let current = -1e6 * i(vdd)
let idd = current[last]
let out = v(out)[last]
let outside = abs(current - idd) gt 0.01 * abs(idd)
let late = vecmax(time * outside) - ramp_end
let settle = 0.5e6 * (late + abs(late))
echo "startup_fast_idd_ua = $&idd"
echo "startup_fast_settle_us = $&settle"
echo "startup_fast_out_v = $&out"
.endc
.end
