* ac: open-loop gain, unity-gain frequency and phase margin
* ------------------------------------------------------------------
* ac.sp: open loop with DC feedback through a large inductor
* ------------------------------------------------------------------
* The inductor closes the loop at DC only, so the operating point is
* the follower's, and the capacitor holds INN at AC ground.

Vdd   vdd   0     {vdd}
Vcm   cm    0     {vdd/2}
Vin   inp   cm    dc 0 ac 1
Xdut  vdd   0     inp inn out  ota
Lfb   out   inn   1e9
Cfb   inn   0     1
Cl    out   0     {cload}

.control
ac dec 20 0.1 100meg
let magnitude = vdb(out)
let phase = 180 / pi * cph(v(out))
meas ac gain_at_1hz find magnitude at=1
meas ac ugf_hz when magnitude=0 fall=1
meas ac phase_deg find phase when magnitude=0 fall=1
let gain = gain_at_1hz
let ugf = ugf_hz / 1e3
let pm = 180 + phase_deg
echo "gain_db = $&gain"
echo "ugf_khz = $&ugf"
echo "pm_deg = $&pm"
.endc
.end
