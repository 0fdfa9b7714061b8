Corvane power-down current
* ------------------------------------------------------------------------------
* powerdown.sp -- analog supply current in power-down
* ------------------------------------------------------------------------------
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.param ptat_code = 8
.param vdig      = 1.8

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
XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim=4

XENTRY  vdd_entry  0 pd_entry  p3 p2 p1 p0 t2 t1 t0 vref_entry  started_entry  corvane
XSTATIC vdd_static 0 pd_static p3 p2 p1 p0 t2 t1 t0 vref_static started_static corvane
CLE vref_entry  0 2p
CLS vref_static 0 2p

.control
set wr_singlescale
set wr_vecnames
tran 50n 45u
wrdata powerdown.txt i(VENTRY) i(VSTAY)
.endc
.end
