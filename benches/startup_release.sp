Corvane start-up alone, release level of the current detector
* ------------------------------------------------------------------------------
* startup_release.sp -- start-up alone, RUN against sense current
* ------------------------------------------------------------------------------
.include ../design/corvane_startup.spice
.include include/logic_driver.spice
.param bias_ua = 0.90

* ------------------------------------------------------------------------------
* Supply, taps and S1
* ------------------------------------------------------------------------------
VDD   vdd  0 {vdd}
VTAPA tapa 0 0.3
VTAPB tapb 0 0.3

* about one VSG below VDD, where the OTA holds S1
VS1   s1   0 {vdd-0.9}

* ------------------------------------------------------------------------------
* Bias lines
* ------------------------------------------------------------------------------
* The OTA's bias devices, fed with the current that its resistor string sets
* at the corner (bias_ua), so that PB and NS sit where they do in the macro.
IB    vdd  nb   {bias_ua*1u}
XMNB  nb   nb   0   0   sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP  pb   nb   0   0   sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPB  pb   pb   vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
XMPS  ns   pb   vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
XMSBA ns   ns   esa 0   sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMSBB esa  ns   esb 0   sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMSBC esb  ns   0   0   sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ------------------------------------------------------------------------------
* Sleep lines, awake
* ------------------------------------------------------------------------------
VAWAKE awake 0 {vdd}
VSLEEP asleep 0 0
XDSLH asleep slh vdd 0 logic_driver
XDSLB awake  slb vdd 0 logic_driver

* ------------------------------------------------------------------------------
* VG sweep
* ------------------------------------------------------------------------------
* Down from VDD to a VSG of 1.45 V at 2 mV/us, for the coarse pass
VVG vg 0 pwl(0 {vdd} 20u {vdd} 30u {vdd-0.8} 355u {vdd-1.45})

XDUT vdd 0 vg tapa tapb s1 pb nb ns slh slb started corvane_startup

* ------------------------------------------------------------------------------
* Sense current replica
* ------------------------------------------------------------------------------
* XMPS again, its drain held at SD, so that VSENSE carries the sense current.
* SD is copied through 1 us of low-pass. The edge of R kicks SD, and a copy
* that followed the kick would charge the replica's drain and read 10% off.
ESD    sd_copy   0 xdut.sd 0 1
RSD    sd_copy   sd_slow 100k
CSD    sd_slow   0 10p
EHOLD  rep_hold  0 sd_slow 0 1
VSENSE rep_drain rep_hold 0
XMREP  rep_drain vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.6 ps=10.6

.control
save v(vdd) v(vg) v(xdut.run) i(vsense)

* Coarse pass
* At 2 mV/us the wiring on R delays RUN by several percent of the current,
* so this pass only finds where the detector trips, and two passes at
* 0.1 mV/us around those points read the levels.
tran 0.2u 355u
let run_half = v(xdut.run) - v(vdd)/2
meas tran vg_rise find v(vg) when run_half=0 rise=1
meas tran vg_fall find v(vg) when run_half=0 fall=last

let level = v(vdd)[0]
set vdd_level = $&level
let level = 0.9*v(vdd)[0]
set run_high = $&level
let level = vg_rise + 0.03
set rise_start = $&level
let level = vg_rise - 0.01
set rise_stop = $&level
let level = vg_fall - 0.03
set fall_start = $&level
let level = vg_fall + 0.01
set fall_stop = $&level

* Rise, swept down
* Each slow pass stops once RUN has switched, because RUN then toggles with
* the timer and adds nothing but run time.
alter @vvg[pwl] = [ 0 $vdd_level 20u $vdd_level 70u $rise_start 470u $rise_stop ]
stop when v(xdut.run) > $run_high
tran 0.2u 470u
let sense_na = i(vsense)*1e9
let run_half = v(xdut.run) - v(vdd)/2
meas tran release_na find sense_na when run_half=0 rise=1

* Fall after release, swept up from a released start
* Below the released level RUN falls, and rises again once the timer has
* raised HOLD, so the level is read where RUN first falls on the way up.
delete all
alter @vvg[pwl] = [ 0 $fall_start 20u $fall_start 420u $fall_stop ]
stop when v(xdut.run) < 0.1
tran 0.2u 420u
let sense_na = i(vsense)*1e9
let run_half = v(xdut.run) - v(vdd)/2
meas tran fall_na find sense_na when run_half=0 fall=1
.endc
.end
