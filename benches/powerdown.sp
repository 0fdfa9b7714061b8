Corvane power-down current
* ------------------------------------------------------------------------------
* powerdown.sp -- analog supply current in power-down
* ------------------------------------------------------------------------------
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.param ptat_code = 8
.param vdig      = 1.8

* The supply current right after PD rises rang from step to step under the
* trapezoidal rule, and its mean was that ringing rather than the circuit.
.options method=gear

* Two macros on supplies of their own, with the logic on VDIG. The first
* enters power-down from a running state at 5 us, the second starts in it.
VENTRY vdd_entry  0 {vdd}
VSTAY  vdd_static 0 {vdd}
VDIG   vdig       0 {vdig}

* pins
VPDE  pde 0 pwl(0 0 5u 0 5.02u {vdig})
XDPDE pde pd_entry vdig 0 logic_driver
VPDS  pds 0 {vdig}
XDPDS pds pd_static vdig 0 logic_driver
VFI   filter_source 0 {vdig}
XDFI  filter_source filter vdig 0 logic_driver
XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim=4

XENTRY  vdd_entry  0 pd_entry  filter p3 p2 p1 p0 t2 t1 t0 vref_entry  started_entry  corvane
XSTATIC vdd_static 0 pd_static filter p3 p2 p1 p0 t2 t1 t0 vref_static started_static corvane
CLE vref_entry  0 2p
CLS vref_static 0 2p

* ngspice counts current into the source's positive node, so the supply
* current is the negated source current.
.control
set wr_singlescale
set wr_vecnames
tran 50n 50u
wrdata powerdown.txt i(VENTRY) i(VSTAY)
meas tran entry_mean  avg i(VENTRY) from=25u to=50u
meas tran static_mean avg i(VSTAY)  from=25u to=50u
meas tran park_mean   avg i(VENTRY) from=10u to=50u
meas tran entry_q     integ i(VENTRY) from=5u to=15u
let ipd_entry = -1e6*entry_mean
let ipd_static = -1e6*static_mean
let ipd_park = -1e6*park_mean
let entry_charge = -1e12*entry_q
echo "ipd_ua = $&ipd_entry"
echo "ipd_ua = $&ipd_static"
echo "ipd_park_ua = $&ipd_park"
echo "entry_charge_pc = $&entry_charge"
.endc
.end
