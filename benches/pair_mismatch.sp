* pair_mismatch: input offset of the OTA-size pairs, one sample a run
* ------------------------------------------------------------------
* pair_mismatch.sp: random input offset of pair_n_ota and pair_p_ota
* ------------------------------------------------------------------
* As pair.sp, on the two OTA-size pairs only. Each run is one draw
* of the kit's mismatch models, so the offset of a run is one sample.

.param vcm   = 0.9
.param itail = 1u

Vdd   vdd   0   {vdd}
Vcm   cm    0   {vcm}
Vstep cmp   cm  0

* ------------------------------------------------------------------
* NMOS pair, tail to ground, drains at 1.2 V
* ------------------------------------------------------------------
Xn    cmp cm  na  nb  ns  0    pair_n_ota
In    ns  0   {itail}
Vna   na  0   1.2
Vnb   nb  0   1.2

* ------------------------------------------------------------------
* PMOS pair, tail from VDD, drains at 0.3 V, bulk on VDD
* ------------------------------------------------------------------
Xp    cmp cm  pa  pb  ps  vdd  pair_p_ota
Ip    vdd ps  {itail}
Vpa   pa  0   0.3
Vpb   pb  0   0.3

.control
op
set reference = $curplot
let balance_n = i(vna) - i(vnb)
let balance_p = i(vpa) - i(vpb)
alter vstep dc = 1m
op
* offset in uV, balances from the first point
let offset_n = 1e3 * {$reference}.balance_n / (i(vna) - i(vnb) - {$reference}.balance_n)
let offset_p = 1e3 * {$reference}.balance_p / (i(vpa) - i(vpb) - {$reference}.balance_p)
echo "pair_n_offset_uv = $&offset_n"
echo "pair_p_offset_uv = $&offset_p"
.endc
.end
