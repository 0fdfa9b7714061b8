Corvane drawn macro waking from power-down
* ------------------------------------------------------------------------------
* macro_vref.sp -- VREF of the extracted top cell after a wake-up
* ------------------------------------------------------------------------------
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.param ptat_code = 8
.param vdig      = 1.8
.param edge      = 5n

* supplies, logic apart
VDD  vdd  0 {vdd}
VDIG vdig 0 {vdig}

* PD falls at 2 us
VPD  pd_source 0 pwl(0 {vdig} 2u {vdig} {2u+edge} 0)
XDPD pd_source pd vdig 0 logic_driver
* FILTER low, so the bypass holds VREF on the core tap and the point settles
* within the window. The filtered offset is the filter_leak row's.
VFI  filter_source 0 0
XDFI filter_source filter vdig 0 logic_driver
XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim=4

XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane
CL   vref 0 2p

.control
tran 20n 40u 0 20n
meas tran t_pd      when v(pd)=0.5*v(vdig) fall=1
meas tran t_started when v(started)=0.5*v(vdig) rise=1
meas tran vref_v    find v(vref) at=39.9u
let started_us = (t_started - t_pd)*1e6
echo "started_us = $&started_us"
.endc
.end
