Corvane mode changes, charge steps and a PD pulse
* ------------------------------------------------------------------------------
* modes.sp -- LOWNOISE switched on a running macro
* ------------------------------------------------------------------------------
* Events, with COUNT = 8:
*   11 us        PD falls with LOWNOISE high, FILTER rises after READY
*   40 us        LOWNOISE low, the bypass closes
*   48 us        LOWNOISE high, the bypass opens again
*   62 us        10 fC onto VREF, filtered
*   80 us        LOWNOISE low
*   88 us        10 fC off VREF, wide-band
*   92 us        LOWNOISE high, held through a PD pulse from 93 to 96 us
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.include include/corvane_seq_io.spice
.param ptat_code = 8
.param vdig      = 1.8
.param edge      = 5n

* The d_cosim delay is kept above the tmax of the tran line, as in the
* start-up decks.
.model corvane_seq_rtl d_cosim simulation="ivlng" delay=21n
+ sim_args=["$ROOT/build/seq/corvane_seq_cosim.vvp"]

* supplies, logic on the analog supply
VDD  vdd  0 pwl(0 0 10u {vdd} 124u {vdd})
VDIG vdig 0 pwl(0 0 10u {vdd} 124u {vdd})

* 1 MHz clock through the pin's source impedance
VCLK clk_source 0 pulse(0 {vdig} 0 {edge} {edge} {0.5u-edge} 1u)
XDCK clk_source clk_drive vdig 0 logic_driver
RCLK clk_drive clk 2k
CCLK clk 0 50f

* PD, LOWNOISE and COUNT = 8
VPD  pd_source 0 pwl(0 {vdig} 11u {vdig} {11u+edge} 0 93u 0 {93u+edge} {vdig}
+    96u {vdig} {96u+edge} 0)
XDPD pd_source pd vdig 0 logic_driver
VLN  lownoise_source 0 pwl(0 {vdig} 40u {vdig} {40u+edge} 0 48u 0 {48u+edge} {vdig}
+    80u {vdig} {80u+edge} 0 92u 0 {92u+edge} {vdig})
XDLN lownoise_source lownoise vdig 0 logic_driver
VC1  count_high 0 {vdig}
VC0  count_low  0 0
XDC3 count_high count3 vdig 0 logic_driver
XDC2 count_low  count2 vdig 0 logic_driver
XDC1 count_low  count1 vdig 0 logic_driver
XDC0 count_low  count0 vdig 0 logic_driver

* Charge kick, as from a supervisor's comparator input
VK   kick_source 0 pwl(0 0 62u 0 {62u+edge} {vdig} 88u {vdig} {88u+edge} 0)
XDK  kick_source kick vdig 0 logic_driver
CK   kick vref {10f/vdig}

XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim=4
XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane
CL   vref 0 2p
XSEQ clk pd started lownoise count3 count2 count1 count0 ready filter vdig 0
+    corvane_seq_io

.control
tran 20n 124u 0 20n uic
set wr_singlescale
set wr_vecnames
linearize
wrdata modes.txt v(vdd) v(vref) v(xdut.xbody.vraw) v(filter) v(ready) v(started) v(pd) v(kick)
.endc
.end
