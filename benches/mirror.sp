* mirror: current ratio error of the mirror test cells
* ------------------------------------------------------------------
* mirror.sp: ratio error of each output against the drawn ratio
* ------------------------------------------------------------------
* D1 is diode-connected and fed 1 uA. Every other drain is held at
* D1's voltage, so the error is the drawn ratio's and not the
* output conductance's.

.param iin = 1u

Vdd   vdd   0   {vdd}

* ------------------------------------------------------------------
* NMOS mirrors, ratio 2:3 and 2:3:3
* ------------------------------------------------------------------
Xns   nsd1 0 0 nsd1 nsd2       mirror_n_small
Ins   vdd nsd1 {iin}
Ens2  nsh2 0 nsd1 0 1
Vns2  nsh2 nsd2 0

Xno   nod1 0 0 nod1 nod2       mirror_n_ota
Ino   vdd nod1 {iin}
Eno2  noh2 0 nod1 0 1
Vno2  noh2 nod2 0

Xnt   ntd1 0 0 ntd1 ntd2 ntd3  mirror3_n_small
Int   vdd ntd1 {iin}
Ent2  nth2 0 ntd1 0 1
Vnt2  nth2 ntd2 0
Ent3  nth3 0 ntd1 0 1
Vnt3  nth3 ntd3 0

Xnu   nud1 0 0 nud1 nud2 nud3  mirror3_n_ota
Inu   vdd nud1 {iin}
Enu2  nuh2 0 nud1 0 1
Vnu2  nuh2 nud2 0
Enu3  nuh3 0 nud1 0 1
Vnu3  nuh3 nud3 0

* centred rows, the D1 device's own gate bus tied to G here
Xnc   ncd1 ncd1 0 0 ncd1 ncd2 ncd3  mirror3_n_centred
Inc   vdd ncd1 {iin}
Enc2  nch2 0 ncd1 0 1
Vnc2  nch2 ncd2 0
Enc3  nch3 0 ncd1 0 1
Vnc3  nch3 ncd3 0

* ------------------------------------------------------------------
* PMOS mirrors, source and bulk on VDD
* ------------------------------------------------------------------
Xps   psd1 vdd vdd psd1 psd2       mirror_p_small
Ips   psd1 0 {iin}
Eps2  psh2 0 psd1 0 1
Vps2  psd2 psh2 0

Xpo   pod1 vdd vdd pod1 pod2       mirror_p_ota
Ipo   pod1 0 {iin}
Epo2  poh2 0 pod1 0 1
Vpo2  pod2 poh2 0

Xpt   ptd1 vdd vdd ptd1 ptd2 ptd3  mirror3_p_small
Ipt   ptd1 0 {iin}
Ept2  pth2 0 ptd1 0 1
Vpt2  ptd2 pth2 0
Ept3  pth3 0 ptd1 0 1
Vpt3  ptd3 pth3 0

Xpu   pud1 vdd vdd pud1 pud2 pud3  mirror3_p_ota
Ipu   pud1 0 {iin}
Epu2  puh2 0 pud1 0 1
Vpu2  pud2 puh2 0
Epu3  puh3 0 pud1 0 1
Vpu3  pud3 puh3 0

.control
op
* every output against 3/2 of the input, in percent
foreach output ns2 no2 nt2 nt3 nu2 nu3 nc2 nc3 ps2 po2 pt2 pt3 pu2 pu3
  let error = 100 * i(v{$output}) / (1.5 * 1e-6) - 100
  echo "ratio_error_pct = $&error"
end
.endc
.end
