Corvane supply current
* ------------------------------------------------------------------------------
* supply.sp -- supply current of the running macro
* ------------------------------------------------------------------------------
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.param ptat_code = 8
.param vdig      = 1.8

* supplies, logic apart
VDD  vdd  0 {vdd}
VDIG vdig 0 {vdig}

* pins
VPD  pds  0 0
XDPD pds pd vdig 0 logic_driver
VFI  filter_source 0 {vdig}
XDFI filter_source filter vdig 0 logic_driver
XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim=4

XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane
CL   vref 0 2p

.control
set wr_singlescale
set wr_vecnames
tran 50n 40u
wrdata supply.txt i(VDD)
.endc
.end
