Corvane supply rejection
* ------------------------------------------------------------------------------
* psrr.sp -- VREF against supply ripple in both modes, with the loop gain
* ------------------------------------------------------------------------------
* The loop gain is taken by Tian's method in the same deck, so that the
* rejection at the crossover comes from the same operating point.
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.param ptat_code = 8
.param vdig      = 1.8

* Newton finds the macro off as readily as running, so the operating point is
* always taken from a transient that wakes it (optran below), and the gear
* method keeps that transient from ringing at its end.
.options method=gear

VDD  vdd  0 dc {vdd} ac 1
VDIG vdig 0 {vdig}
VPD  pd_source 0 0
XDPD pd_source pd vdig 0 logic_driver

* FILTER follows the mode select, 0 wide-band, 1 filtered
VSEL select 0 0
BFI  filter_source 0 v={vdig}*v(select)
XDFI filter_source filter vdig 0 logic_driver
XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim=4

XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started vg vgo corvane_body
CL   vref 0 2p

* injection pair, silent during the supply run
VI   vg  vgo dc 0 ac 0
II   0   vg  dc 0 ac 0

.control
optran 0 0 0 1u 200u 0
op
echo "op_state $&v(vref) $&v(started) $&v(xdut.xstart.run) $&v(xdut.xstart.hold) $&v(xdut.slh)"
echo "filter_state $&v(filter) $&v(xdut.xfilt.gb) $&v(vref) $&v(xdut.vraw)"
set wr_singlescale
set wr_vecnames
ac dec 40 10 10meg
wrdata supply_ripple_wideband.txt v(vref)
alter VDD acmag=0
alter VI acmag=1
ac dec 40 10 10meg
wrdata inject_voltage.txt v(vg) i(VI)
alter VI acmag=0
alter II acmag=1
ac dec 40 10 10meg
wrdata inject_current.txt v(vg) i(VI)

* A plain operating point with FILTER high converged only through the
* transient fallback at ss, where VREF charges through RF, so the filtered
* point takes a fallback of 1 ms, about ten RF CF time constants.
alter II acmag=0
alter VDD acmag=1
alter VSEL dc=1
optran 0 0 0 1u 1m 0
op
echo "op_state $&v(vref) $&v(started) $&v(xdut.xstart.run) $&v(xdut.xstart.hold) $&v(xdut.slh)"
echo "filter_state $&v(filter) $&v(xdut.xfilt.gb) $&v(vref) $&v(xdut.vraw)"
ac dec 40 10 10meg
wrdata supply_ripple.txt v(vref)
.endc
.end
