* pair: systematic input offset of the differential pair test cells
* ------------------------------------------------------------------
* pair.sp: systematic offset of each pair test cell
* ------------------------------------------------------------------
* Each pair sits twice, with equal gates and with GA 1 mV higher.
* Drains are held by sources, so the offset is the current
* difference at equal gates over the differential gm.

.param vcm   = 0.9
.param itail = 1u

Vdd   vdd   0   {vdd}
Vcm   cm    0   {vcm}
Vstep cmp   cm  1m

* ------------------------------------------------------------------
* NMOS pairs, tail to ground, drains at 1.2 V
* ------------------------------------------------------------------
Xns0  cm  cm  nsa0 nsb0 nss0 0  pair_n_small
Ins0  nss0 0  {itail}
Vnsa0 nsa0 0  1.2
Vnsb0 nsb0 0  1.2
Xns1  cmp cm  nsa1 nsb1 nss1 0  pair_n_small
Ins1  nss1 0  {itail}
Vnsa1 nsa1 0  1.2
Vnsb1 nsb1 0  1.2

Xno0  cm  cm  noa0 nob0 nos0 0  pair_n_ota
Ino0  nos0 0  {itail}
Vnoa0 noa0 0  1.2
Vnob0 nob0 0  1.2
Xno1  cmp cm  noa1 nob1 nos1 0  pair_n_ota
Ino1  nos1 0  {itail}
Vnoa1 noa1 0  1.2
Vnob1 nob1 0  1.2

* ------------------------------------------------------------------
* PMOS pairs, tail from VDD, drains at 0.3 V, bulk on VDD
* ------------------------------------------------------------------
Xps0  cm  cm  psa0 psb0 pss0 vdd pair_p_small
Ips0  vdd pss0 {itail}
Vpsa0 psa0 0  0.3
Vpsb0 psb0 0  0.3
Xps1  cmp cm  psa1 psb1 pss1 vdd pair_p_small
Ips1  vdd pss1 {itail}
Vpsa1 psa1 0  0.3
Vpsb1 psb1 0  0.3

Xpo0  cm  cm  poa0 pob0 pos0 vdd pair_p_ota
Ipo0  vdd pos0 {itail}
Vpoa0 poa0 0  0.3
Vpob0 pob0 0  0.3
Xpo1  cmp cm  poa1 pob1 pos1 vdd pair_p_ota
Ipo1  vdd pos1 {itail}
Vpoa1 poa1 0  0.3
Vpob1 pob1 0  0.3

.control
op
* offset in uV, one line per cell
foreach cell ns no ps po
  let balance = i(v{$cell}a0) - i(v{$cell}b0)
  let driven  = i(v{$cell}a1) - i(v{$cell}b1)
  let offset  = 1e3 * balance / (driven - balance)
  echo "offset_uv = $&offset"
end
.endc
.end
