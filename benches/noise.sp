* noise: input-referred noise density of the OTA at 1 kHz
* ------------------------------------------------------------------
* noise.sp: open loop with DC feedback, as ac.sp
* ------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Vcm   cm    0     {vdd/2}
Vin   inp   cm    dc 0 ac 1
Xdut  vdd   0     inp inn out  ota
Lfb   out   inn   1e9
Cfb   inn   0     1
Cl    out   0     {cload}

.control
* one point at 1 kHz, since meas does not read noise plots
noise v(out) vin lin 1 1k 1k
setplot noise1
let vn = 1e9 * inoise_spectrum
let hz = frequency
echo "noise_frequency_hz = $&hz"
echo "vn_1k_nv = $&vn"
.endc
.end
