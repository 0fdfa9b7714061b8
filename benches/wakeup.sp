Corvane wake-up with the sequencer
* ------------------------------------------------------------------------------
* wakeup.sp -- PD falling to VREF settled with READY high
* ------------------------------------------------------------------------------
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.include include/corvane_seq_io.spice
.param ptat_code = 8
.param trim_code = 4
.param lownoise  = 1
.param vdig      = 1.8
.param edge      = 5n

* delay above the tmax of the tran line, as in the start-up bench
.model corvane_seq_rtl d_cosim simulation="ivlng" delay=21n
+ sim_args=["$ROOT/build/seq/corvane_seq_cosim.vvp"]

* supplies
VDD  vdd  0 {vdd}
VDIG vdig 0 {vdig}

* 1 MHz clock through the pin's source impedance
VCLK clk_source 0 pulse(0 {vdig} 0 {edge} {edge} {0.5u-edge} 1u)
RCLK clk_source clk 2k
CCLK clk 0 50f

* PD falls at 5 us
VPD  pd_source 0 pwl(0 {vdig} 5u {vdig} {5u+edge} 0)
XDPD pd_source pd vdig 0 logic_driver

* COUNT = 8
VC1  count_high 0 {vdig}
VC0  count_low  0 0
XDC3 count_high count3 vdig 0 logic_driver
XDC2 count_low  count2 vdig 0 logic_driver
XDC1 count_low  count1 vdig 0 logic_driver
XDC0 count_low  count0 vdig 0 logic_driver

* LOWNOISE, static
VLN  lownoise_source 0 {vdig*lownoise}
XDLN lownoise_source lownoise vdig 0 logic_driver

XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim={trim_code}
XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane
CL   vref 0 2p
XSEQ clk pd started lownoise count3 count2 count1 count0 ready filter vdig 0
+    corvane_seq_io

.control
set wr_singlescale
set wr_vecnames
tran 20n 60u 0 20n
wrdata wakeup.txt v(pd) v(vref) v(started) v(ready) v(vdd) v(filter) v(xdut.xbody.vraw)
meas tran t_pd      when v(pd)=0.5*v(vdig) fall=1
meas tran t_started when v(started)=0.5*v(vdig) rise=1
meas tran t_ready   when v(ready)=0.5*v(vdig) rise=1
meas tran vref_v    find v(vref) at=59.9u
* Final is the core tap, because VREF's filtered tail outlasts the window.
* VREF may settle from below without ever leaving the band on the high side,
* so settling is the last time its distance from final crosses the band edge.
meas tran vraw_v    find v(xdut.xbody.vraw) at=59.9u
let outside = abs(v(vref) - vraw_v) - 0.005*vraw_v
meas tran t_settle when outside=0 cross=last
let wake_us = (max(t_ready, t_settle) - t_pd)*1e6
let started_us = (t_started - t_pd)*1e6
meas tran vref_peak_v max v(vref) from=5u to=59.9u
meas tran vref_least_v min v(vref) from=5u to=59.9u
meas tran tail_node find v(xdut.xbody.xota.tail) at=59.9u
let tail_vsd_v = v(vdd)[length(v(vdd))-1] - tail_node
echo "wake_us = $&wake_us"
echo "started_us = $&started_us"
echo "tail_vsd_v = $&tail_vsd_v"
.endc
.end
