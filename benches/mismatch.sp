Corvane VREF before trim, mismatch sample
* ------------------------------------------------------------------------------
* mismatch.sp -- untrimmed VREF of one mismatch sample
* ------------------------------------------------------------------------------
.include ../design/corvane.spice
.param vdig = 1.8

vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 pd p3 p2 p1 p0 t2 t1 t0 vref started corvane

* codes 8 and 4
vp3 p3 0 {vdig}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
vt2 t2 0 {vdig}
vt1 t1 0 0
vt0 t0 0 0

.control
op
let vref_mv = v(vref)*1000
let started_v = v(started)
echo "vref_mv = $&vref_mv"
echo "started_v = $&started_v"
.endc
.end
