Corvane OTA loop gain by Tian's method
* ------------------------------------------------------------------------------
* loop.sp -- double injection at the OTA output, every node intact
* ------------------------------------------------------------------------------
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.param ptat_code = 8
.param trim_code = 4
.param vdig      = 1.8

* Newton finds the macro off as readily as running, so the operating point is
* always taken from a transient that wakes it (optran below), and the gear
* method keeps that transient from ringing at its end.
.options method=gear

VDD  vdd  0 {vdd}
VDIG vdig 0 {vdig}
VPD  pd_source 0 0
XDPD pd_source pd vdig 0 logic_driver
VFI  filter_source 0 0
XDFI filter_source filter vdig 0 logic_driver
XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim={trim_code}

* The OTA drives vgo, the mirrors and start-up sit on vg.
XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started vg vgo corvane_body
CL   vref 0 2p

* injection pair, Vi positive at the VG line and Ii driving into it
VI   vg  vgo dc 0 ac 1
II   0   vg  dc 0 ac 0

.control
optran 0 0 0 1u 200u 0
op
echo "op_state $&v(vref) $&v(started) $&v(xdut.xstart.run) $&v(xdut.xstart.hold) $&v(xdut.slh)"
set wr_singlescale
set wr_vecnames
ac dec 40 10 100meg
wrdata inject_voltage.txt v(vg) i(VI)
alter VI acmag=0
alter II acmag=1
ac dec 40 10 100meg
wrdata inject_current.txt v(vg) i(VI)
.endc
.end
