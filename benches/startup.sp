Corvane start-up with the sequencer
* ------------------------------------------------------------------------------
* startup.sp -- supply ramps, brown-out and PD pulse with READY watched
* ------------------------------------------------------------------------------
* The run starts from all nodes at 0 V (uic), which is the true state with VDD
* at zero and avoids an operating point that fails to converge at -40 C.
* One macro runs through every case in turn, because a deck carries one
* d_cosim instance. A power-on reset that needs neither VREF nor READY holds
* PD high until VDD has reached its final value and releases it 1 us later.
*
*   fast ramp from zero        0 to 10 us, PD falls at 11 us
*   dip to 1.0 V, PD low       60 to 74 us
*   PD pulse of 3 us           120 to 123 us
*   fall to 0.3 V and back     160 to 185 us, PD high from 160 to 186 us
*   off, then a 1 ms ramp      240 to 265 us off, ramp ends at 1265 us, PD falls at 1266 us
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.include include/corvane_seq_io.spice
.param ptat_code = 8
.param vdig      = 1.8
.param edge      = 5n
.param top       = {vdd}

* Sequencer RTL
* The d_cosim delay is kept above the tmax of the tran line. With a shorter
* delay, d_cosim cuts a step back to a READY edge that Icarus has already
* reached, and if ngspice rejects the shortened step as well, time runs
* backwards in the Icarus shim and the run is void. READY follows the RTL by
* 21 ns.
.model corvane_seq_rtl d_cosim simulation="ivlng" delay=21n
+ sim_args=["$ROOT/build/seq/corvane_seq_cosim.vvp"]

* Supplies, logic on the same ramp
VDD  vdd  0 pwl(0 0 10u {top} 60u {top} 62u 1.0 72u 1.0 74u {top}
+               160u {top} 165u 0.3 175u 0.3 185u {top}
+               240u {top} 242u 0 265u 0 1265u {top} 1330u {top})
VDIG vdig 0 pwl(0 0 10u {top} 60u {top} 62u 1.0 72u 1.0 74u {top}
+               160u {top} 165u 0.3 175u 0.3 185u {top}
+               240u {top} 242u 0 265u 0 1265u {top} 1330u {top})

* 1 MHz clock through the pin's source impedance, on the logic supply
VCLK clk_source 0 pulse(0 1 0 {edge} {edge} {0.5u-edge} 1u)
XDCK clk_source clk_drive vdig 0 logic_driver
RCLK clk_drive clk 2k
CCLK clk 0 50f

* Power-on reset and the PD pulse
VPD  pd_source 0 pwl(0 1 11u 1 {11u+edge} 0
+                    120u 0 {120u+edge} 1 123u 1 {123u+edge} 0
+                    160u 0 {160u+edge} 1 186u 1 {186u+edge} 0
+                    240u 0 {240u+edge} 1 1266u 1 {1266u+edge} 0)
XDPD pd_source pd vdig 0 logic_driver

* COUNT = 8
VC1  count_high 0 1
VC0  count_low  0 0
XDC3 count_high count3 vdig 0 logic_driver
XDC2 count_low  count2 vdig 0 logic_driver
XDC1 count_low  count1 vdig 0 logic_driver
XDC0 count_low  count0 vdig 0 logic_driver

XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim=4
XDUT vdd 0 pd p3 p2 p1 p0 t2 t1 t0 vref started corvane
CL   vref 0 2p
XSEQ clk pd started count3 count2 count1 count0 ready vdig 0 corvane_seq_io

.control
tran 20n 1330u 0 20n uic
set wr_singlescale
set wr_vecnames
linearize
wrdata startup.txt v(vdd) v(vref) v(ready) v(started) v(pd)
.endc
.end
