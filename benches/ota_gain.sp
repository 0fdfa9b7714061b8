Corvane OTA alone, open-loop gain
* ------------------------------------------------------------------------------
* ota_gain.sp -- OTA alone, open-loop gain into the VG line
* ------------------------------------------------------------------------------
* OUT closes the loop on INN for DC only, through 1 Gohm into 1 F, and a 0.5 V
* source sets OUT 0.5 V above the input common mode. The AC run then sees the
* open loop from INP.
.include ../design/corvane_ota.spice

VDD  vdd 0 {vdd}
VPDH pdh 0 0
VINP inp 0 dc 0.25 ac 1

XDUT vdd 0 inp inn out s1 pdh pb nb ns corvane_ota

* mirror gate line of the core
CL   out vdd 13p

* DC-only feedback, OUT rises with INP
RF   out hold 1e9
CF   hold 0 1
VOFS hold inn 0.5

.control
op
let out_v = v(out)
print out_v
ac dec 20 0.1 100meg
meas ac gain_db find vdb(out) at=1
meas ac ugf_hz when vdb(out)=0 fall=1
let ugf_khz = ugf_hz / 1e3
print ugf_khz
.endc
.end
