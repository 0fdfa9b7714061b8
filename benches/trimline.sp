Corvane line regulation at one PTAT and output code
* ------------------------------------------------------------------------------
* trimline.sp -- VREF at 1.62, 1.80 and 1.98 V after a wake-up
* ------------------------------------------------------------------------------
* The macro wakes from power-down at the corner's supply first, because an
* operating point can land on a false state. The supply then steps through
* the range of the specification, and the logic supply follows it as in the
* trim search.
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.param ptat_code = 8
.param trim_code = 4
.param vdig      = 1.8

* supplies, wake-up then three levels of 58 us each
VDD  vdd  0 pwl(0 {vdd} 40u {vdd} 42u 1.62 100u 1.62 102u 1.80 160u 1.80 162u 1.98 220u 1.98)
VDIG vdig 0 pwl(0 {vdd} 40u {vdd} 42u 1.62 100u 1.62 102u 1.80 160u 1.80 162u 1.98 220u 1.98)

* PD falls at 5 us
VPD  pd_source 0 pwl(0 {vdd} 5u {vdd} 5.02u 0)
XDPD pd_source pd vdig 0 logic_driver
* FILTER low, so the bypass holds VREF on the core tap and the point settles
* within the window. The filtered offset is the filter_leak row's.
VFI  filter_source 0 0
XDFI filter_source filter vdig 0 logic_driver

XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim={trim_code}
XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane
CL   vref 0 2p

.control
tran 50n 220u
meas tran vref_1v62_v  find v(vref)    at=99.9u
meas tran vref_1v80_v  find v(vref)    at=159.9u
meas tran vref_1v98_v  find v(vref)    at=219.9u
meas tran drift_v      find v(vref)    at=209.9u
meas tran started_v    find v(started) at=219.9u

* drift over the last 10 us shows whether the last level had settled
let line_mv  = 1000*(max(max(vref_1v62_v, vref_1v80_v), vref_1v98_v) - min(min(vref_1v62_v, vref_1v80_v), vref_1v98_v))
let drift_uv = 1e6*(vref_1v98_v - drift_v)
echo "line_mv = $&line_mv"
echo "drift_uv = $&drift_uv"
.endc
.end
