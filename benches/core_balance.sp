Corvane core alone, VREF where the taps balance
* ------------------------------------------------------------------------------
* core_balance.sp -- core alone, VG swept to the tap balance
* ------------------------------------------------------------------------------
* The OTA holds TAPA equal to TAPB in the macro. Here VG is swept instead, and
* the balance is the first crossing that rises with VG, because the taps also
* meet at zero current with VG near VDD.
.include ../design/corvane_core.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.param vdig = 1.8

* supplies, logic apart
VDD  vdd  0 {vdd}
VDIG vdig 0 {vdig}

* trim pins at PTAT 8 and output code 4
XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat=8 trim=4

VVG  vg 0 1
XDUT vdd 0 vg tapa tapb vref p3 p2 p1 p0 t2 t1 t0 corvane_core

.control
dc VVG 0 1.2 1m
let balance = v(tapa) - v(tapb)
meas dc vg_v  when balance=0 rise=1
meas dc vref_v find v(vref) when balance=0 rise=1
meas dc tap_v  find v(tapa) when balance=0 rise=1
.endc
.end
