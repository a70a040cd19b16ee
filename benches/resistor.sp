* resistor: tap voltages of the resistor strings
* ------------------------------------------------------------------
* resistor.sp: each tap against the drawn segment count
* ------------------------------------------------------------------
* One volt across A to B. With equal segments a tap after k of N
* segments sits at 1 - k/N volts, whatever the sheet resistance.

Vdd   vdd   0   {vdd}

Xs    as 0  ts1 ts2 0   res_small
Vas   as 0  1
Xr    ar 0  tr1 tr2 0   res_rb
Var   ar 0  1

.control
op
* tap error in mV, taps after 1, 3 of 4 and 6, 14 of 18
let error_s1 = 1000 * (v(ts1) - (1 - 1 / 4))
let error_s2 = 1000 * (v(ts2) - (1 - 3 / 4))
let error_r1 = 1000 * (v(tr1) - (1 - 6 / 18))
let error_r2 = 1000 * (v(tr2) - (1 - 14 / 18))
echo "tap_error_mv = $&error_s1"
echo "tap_error_mv = $&error_s2"
echo "tap_error_mv = $&error_r1"
echo "tap_error_mv = $&error_r2"
.endc
.end
