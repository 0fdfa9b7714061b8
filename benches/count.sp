Corvane wake-up at a given COUNT, VREF judged from the READY edge on
* ------------------------------------------------------------------------------
* count.sp -- VREF against its final value from READY rising on
* ------------------------------------------------------------------------------
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.include include/corvane_seq_io.spice
.param ptat_code  = 8
.param count_code = 8
.param lownoise   = 1
.param vdig       = 1.8
.param edge       = 5n

.model corvane_seq_rtl d_cosim simulation="ivlng"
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

* COUNT bits
VC3  count3_source 0 {vdig*floor(count_code/8)}
VC2  count2_source 0 {vdig*(floor(count_code/4)-2*floor(count_code/8))}
VC1  count1_source 0 {vdig*(floor(count_code/2)-2*floor(count_code/4))}
VC0  count0_source 0 {vdig*(count_code-2*floor(count_code/2))}
XDC3 count3_source count3 vdig 0 logic_driver
XDC2 count2_source count2 vdig 0 logic_driver
XDC1 count1_source count1 vdig 0 logic_driver
XDC0 count0_source count0 vdig 0 logic_driver

* LOWNOISE, static
VLN  lownoise_source 0 {vdig*lownoise}
XDLN lownoise_source lownoise vdig 0 logic_driver

XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim=4
XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane
CL   vref 0 2p
XSEQ clk pd started lownoise count3 count2 count1 count0 ready filter vdig 0
+    corvane_seq_io

.control
tran 20n 60u
meas tran t_pd      when v(pd)=0.5*v(vdig) fall=1
meas tran t_started when v(started)=0.5*v(vdig) rise=1
meas tran t_ready   when v(ready)=0.5*v(vdig) rise=1
* final from the core tap, because the filtered tail of VREF outlasts the run
meas tran vref_v    find v(xdut.xbody.vraw) at=59.9u
meas tran vref_ready find v(vref) at=$&t_ready
meas tran vref_high  max  v(vref) from=$&t_ready to=59.9u
meas tran vref_low   min  v(vref) from=$&t_ready to=59.9u

* deviation from the final value, in % of it
let ready_us        = (t_ready - t_pd)*1e6
let ready_error_pct = 100*(vref_ready - vref_v)/vref_v
let after_high_pct  = 100*abs(vref_high - vref_v)/vref_v
let after_low_pct   = 100*abs(vref_low - vref_v)/vref_v
let after_ready_pct = max(after_high_pct, after_low_pct)
echo "ready_us = $&ready_us"
echo "ready_error_pct = $&ready_error_pct"
echo "after_ready_pct = $&after_ready_pct"
.endc
.end
