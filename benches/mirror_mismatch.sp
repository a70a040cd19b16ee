* mirror_mismatch: ratio error of the OTA-size 2:3:3 mirrors, one sample a run
* ------------------------------------------------------------------
* mirror_mismatch.sp: random ratio error of mirror3_n_ota, mirror3_p_ota
* ------------------------------------------------------------------
* As mirror.sp, on the two OTA-size 2:3:3 mirrors only. Each run is
* one draw of the kit's mismatch models.

.param iin = 1u

Vdd   vdd   0   {vdd}

* ------------------------------------------------------------------
* NMOS mirror, outputs held at D1's voltage
* ------------------------------------------------------------------
Xn    nd1 0 0 nd1 nd2 nd3      mirror3_n_ota
In    vdd nd1 {iin}
En2   nh2 0 nd1 0 1
Vn2   nh2 nd2 0
En3   nh3 0 nd1 0 1
Vn3   nh3 nd3 0

* ------------------------------------------------------------------
* PMOS mirror, source and bulk on VDD
* ------------------------------------------------------------------
Xp    pd1 vdd vdd pd1 pd2 pd3  mirror3_p_ota
Ip    pd1 0 {iin}
Ep2   ph2 0 pd1 0 1
Vp2   pd2 ph2 0
Ep3   ph3 0 pd1 0 1
Vp3   pd3 ph3 0

.control
op
* each output against 3/2 of the input, in percent
let n2 = 100 * i(vn2) / 1.5e-6 - 100
let n3 = 100 * i(vn3) / 1.5e-6 - 100
let p2 = 100 * i(vp2) / 1.5e-6 - 100
let p3 = 100 * i(vp3) / 1.5e-6 - 100
echo "mirror3_n_d2_error_pct = $&n2"
echo "mirror3_n_d3_error_pct = $&n3"
echo "mirror3_p_d2_error_pct = $&p2"
echo "mirror3_p_d3_error_pct = $&p3"
.endc
.end
