* rejection: supply and common-mode rejection at DC
* ------------------------------------------------------------------
* rejection.sp: three ac runs at 1 Hz in the ac bench's loop
* ------------------------------------------------------------------
* Cfb returns INN to the common-mode source, so an ac signal on Vcm
* moves both inputs, and one on Vdd moves the supply alone.

Vdd   vdd   0     dc {vdd}    ac 0
Vcm   cm    0     dc {vdd/2}  ac 0
Vin   inp   cm    dc 0        ac 1
Xdut  vdd   0     inp inn out  ota
Lfb   out   inn   1e9
Cfb   inn   cm    1
Cl    out   0     {cload}

.control
ac lin 1 1 1
let differential = mag(v(out))
set first = $curplot
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1 1
let supply = mag(v(out))
set second = $curplot
alter @vdd[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 1 1
let common = mag(v(out))
let psrr = 20 * log10({$first}.differential / {$second}.supply)
let cmrr = 20 * log10({$first}.differential / common)
echo "psrr_db = $&psrr"
echo "cmrr_db = $&cmrr"
.endc
.end
