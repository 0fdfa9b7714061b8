Corvane VREF before trim, mismatch sample
* ------------------------------------------------------------------------------
* mismatch.sp -- untrimmed VREF of one mismatch sample
* ------------------------------------------------------------------------------
* VREF is taken after a wake-up from power-down, not from an operating point,
* because the operating point can land on a false state that the part never
* reaches from power-down.
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.param vdig = 1.8

VDD  vdd  0 {vdd}
VDIG vdig 0 {vdig}
VPD  pd_source 0 pwl(0 {vdig} 2u {vdig} 2.02u 0)
XDPD pd_source pd vdig 0 logic_driver
* FILTER low, so the bypass holds VREF on the core tap and the point settles
* within the window. The filtered offset is the filter_leak row's.
VFI  filter_source 0 0
XDFI filter_source filter vdig 0 logic_driver
XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat=8 trim=4

XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane
CL   vref 0 2p

.control
tran 50n 30u
meas tran vref_v    find v(vref)    at=29.9u
meas tran started_v find v(started) at=29.9u
meas tran vg_v find v(xdut.vg) at=29.9u
meas tran tapa_v find v(xdut.xbody.tapa) at=29.9u
meas tran tapb_v find v(xdut.xbody.tapb) at=29.9u
let vref_mv = vref_v*1000
let tap_offset_mv = (tapa_v - tapb_v)*1000
echo "vref_mv = $&vref_mv"
echo "tap_offset_mv = $&tap_offset_mv"
.endc
.end
