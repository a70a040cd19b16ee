* mim: capacitor ratio of the MiM arrays seen from the bottom plate
* ------------------------------------------------------------------
* mim.sp: each top plate's charge into the common bottom plate
* ------------------------------------------------------------------
* The bottom plate is held at 0 V, as a virtual ground holds it, and
* one top plate at a time is driven while the other is grounded. The
* current into the bottom plate gives each capacitor with its wiring.

Vdd   vdd   0   {vdd}

* ------------------------------------------------------------------
* 1:10 array, once for C1 and once for C2
* ------------------------------------------------------------------
Xa1   ta1 0   ba1  mim_1_10
Vta1  ta1 0   dc 0 ac 1
Vba1  ba1 0   0
Xa2   0   ta2 ba2  mim_1_10
Vta2  ta2 0   dc 0 ac 1
Vba2  ba2 0   0

* ------------------------------------------------------------------
* 1:100 array, once for C1 and once for C2
* ------------------------------------------------------------------
Xb1   tb1 0   bb1  mim_1_100
Vtb1  tb1 0   dc 0 ac 1
Vbb1  bb1 0   0
Xb2   0   tb2 bb2  mim_1_100
Vtb2  tb2 0   dc 0 ac 1
Vbb2  bb2 0   0

.control
ac lin 1 1meg 1meg
* ratio of C2 to C1 against the drawn ratio, in percent
let ratio_a = mag(i(vba2)) / mag(i(vba1))
let ratio_b = mag(i(vbb2)) / mag(i(vbb1))
let error_a = 100 * ratio_a / 10 - 100
let error_b = 100 * ratio_b / 100 - 100
echo "ratio_error_pct = $&error_a"
echo "ratio_error_pct = $&error_b"
.endc
.end
