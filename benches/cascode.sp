* cascode: current match of the cascode stack test cells
* ------------------------------------------------------------------
* cascode.sp: stack B against stack A at one bias
* ------------------------------------------------------------------
* Stack A is diode-connected through its cascode and fed 1 uA.
* DB is held at DA's voltage, so the error is the drawn match's
* and not the output conductance's.

.param iin = 1u

Vdd   vdd   0   {vdd}
Vgcn  gcn   0   1.2
Vgcp  gcp   0   0.6

* ------------------------------------------------------------------
* NMOS stacks, cascode gates at 1.2 V
* ------------------------------------------------------------------
Xns   nsa gcn 0 nsxa nsxb nsa nsb 0      cascode_n_small
Ins   vdd nsa {iin}
Ens   nsh 0 nsa 0 1
Vns   nsh nsb 0

Xno   noa gcn 0 noxa noxb noa nob 0      cascode_n_ota
Ino   vdd noa {iin}
Eno   noh 0 noa 0 1
Vno   noh nob 0

* ------------------------------------------------------------------
* PMOS stacks, source and bulk on VDD, cascode gates at 0.6 V
* ------------------------------------------------------------------
Xps   psa gcp vdd psxa psxb psa psb vdd  cascode_p_small
Ips   psa 0 {iin}
Eps   psh 0 psa 0 1
Vps   psb psh 0

Xpo   poa gcp vdd poxa poxb poa pob vdd  cascode_p_ota
Ipo   poa 0 {iin}
Epo   poh 0 poa 0 1
Vpo   pob poh 0

.control
op
* stack B against stack A, in percent
foreach stack ns no ps po
  let error = 100 * i(v{$stack}) / 1e-6 - 100
  echo "match_error_pct = $&error"
end
.endc
.end
