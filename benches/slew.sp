* slew: slew rates and load current in the paper's feedback circuit
* ------------------------------------------------------------------
* slew.sp: feedback factor 0.5, a 0.3 V step each way at the input
* ------------------------------------------------------------------
* As in the simulation of "A Self-Biased High Performance Folded
* Cascode CMOS Op-Amp" (Section 4). Vo senses the output current.
* The 10 pF divider keeps the input pairs' gate capacitance within
* 5 % of the feedback factor.

.param step = 0.3

Vdd   vdd   0     {vdd}
Vcm   cm    0     {vdd/2}
Vin   inp   0     pulse({vdd/2 - step/2} {vdd/2 + step/2} 2u 1n 1n 20u 40u)
Xdut  vdd   0     inp inn amp  ota
Vo    amp   out   0
Cf    out   inn   10p
Cs    inn   cm    10p
Rdc   out   inn   1e13
Cl    out   0     {cload}

.control
tran 10n 40u
meas tran idle find i(vdd) at=1.9u
meas tran low find v(out) at=1.9u
meas tran high find v(out) at=21.9u
let from = low + 0.2 * (high - low)
let to = low + 0.8 * (high - low)
meas tran rise_start when v(out)=from rise=1
meas tran rise_end when v(out)=to rise=1
meas tran fall_start when v(out)=to fall=1
meas tran fall_end when v(out)=from fall=1
* mean load current over the rising 20 to 80 %
meas tran load_rise avg i(vo) from=$&rise_start to=$&rise_end
let sr_rise = 0.6 * (high - low) / (rise_end - rise_start) / 1e6
let sr_fall = 0.6 * (high - low) / (fall_end - fall_start) / 1e6
let ratio = load_rise / abs(idle)
echo "slew_rise_v_us = $&sr_rise"
echo "slew_fall_v_us = $&sr_fall"
echo "io_itot = $&ratio"
.endc
.end
