* pair: systematic input offset of the differential pair test cells
* ------------------------------------------------------------------
* pair.sp: systematic offset of each pair test cell
* ------------------------------------------------------------------
* Drains are held by sources. The offset is the current difference
* at equal gates over the differential gm, which a second operating
* point with GA 1 mV higher gives. One instance a cell keeps one
* mismatch draw across both points.

.param vcm   = 0.9
.param itail = 1u

Vdd   vdd   0   {vdd}
Vcm   cm    0   {vcm}
Vstep cmp   cm  0

* ------------------------------------------------------------------
* NMOS pairs, tail to ground, drains at 1.2 V
* ------------------------------------------------------------------
Xns   cmp cm  nsa nsb nss 0    pair_n_small
Ins   nss 0   {itail}
Vnsa  nsa 0   1.2
Vnsb  nsb 0   1.2

Xno   cmp cm  noa nob nos 0    pair_n_ota
Ino   nos 0   {itail}
Vnoa  noa 0   1.2
Vnob  nob 0   1.2

* ------------------------------------------------------------------
* PMOS pairs, tail from VDD, drains at 0.3 V, bulk on VDD
* ------------------------------------------------------------------
Xps   cmp cm  psa psb pss vdd  pair_p_small
Ips   vdd pss {itail}
Vpsa  psa 0   0.3
Vpsb  psb 0   0.3

Xpo   cmp cm  poa pob pos vdd  pair_p_ota
Ipo   vdd pos {itail}
Vpoa  poa 0   0.3
Vpob  pob 0   0.3

.control
op
set reference = $curplot
foreach cell ns no ps po
  let balance_{$cell} = i(v{$cell}a) - i(v{$cell}b)
end
alter vstep dc = 1m
op
* offset in uV, one line per cell, balances from the first point
foreach cell ns no ps po
  let driven = i(v{$cell}a) - i(v{$cell}b)
  let offset = 1e3 * {$reference}.balance_{$cell} / (driven - {$reference}.balance_{$cell})
  echo "offset_uv = $&offset"
end
.endc
.end
