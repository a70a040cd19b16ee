* reference: reference and supply current beside the four-diode stack
* ------------------------------------------------------------------
* reference.sp: I_ref of the OTA and of the paper's literal stack
* ------------------------------------------------------------------
* I_ref is read from the four M6 fingers by name, so the deck runs on
* the schematic only. The stack is Fig. 2's left branch with M4, M6,
* M8 and M10 each diode-connected, at the OTA's drawn W and L, one
* wide device for each.

Vdd   vdd   0     {vdd}
Vcm   inp   0     {vdd/2}
Xdut  vdd   0     inp out out  ota
Cl    out   0     {cload}

* ------------------------------------------------------------------
* Four-diode stack
* ------------------------------------------------------------------
Vstack  svdd  0     {vdd}
X10     s10   s10   svdd  svdd  sky130_fd_pr__pfet_01v8_lvt  W=36 L=6
X8      s8    s8    s10   svdd  sky130_fd_pr__pfet_01v8_lvt  W=48 L=1
X6      s6    s6    s4    0     sky130_fd_pr__nfet_01v8      W=6  L=1
X4      s4    s4    0     0     sky130_fd_pr__nfet_01v8      W=96 L=12
Vjoin   s8    s6    0

.control
op
let iref = 0
foreach finger 0 1 2 3
  let iref = iref + @m.xdut.xm6_{$finger}.msky130_fd_pr__nfet_01v8[id]
end
let iref_ua = 1e6 * iref
let idd_ua = -1e6 * i(vdd)
let ratio = idd_ua / iref_ua
let stack_ua = 1e6 * i(vjoin)
echo "iref_ua = $&iref_ua"
echo "supply_ua = $&idd_ua"
echo "supply_over_iref = $&ratio"
echo "stack_ua = $&stack_ua"
.endc
.end
