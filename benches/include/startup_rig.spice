* ------------------------------------------------------------------------------
* startup_rig.spice -- clock, pins, macro and sequencer of a start-up case
* ------------------------------------------------------------------------------
* The case deck supplies vdd, vdig and pd_source, the parameter lownoise and
* the d_cosim model corvane_seq_rtl. The logic rides on the analog supply, as
* on the chip.

* 1 MHz clock through the pin's source impedance
VCLK clk_source 0 pulse(0 1 0 {edge} {edge} {0.5u-edge} 1u)
XDCK clk_source clk_drive vdig 0 logic_driver
RCLK clk_drive clk 2k
CCLK clk 0 50f

XDPD pd_source pd vdig 0 logic_driver

* COUNT = 8
VC1  count_high 0 1
VC0  count_low  0 0
XDC3 count_high count3 vdig 0 logic_driver
XDC2 count_low  count2 vdig 0 logic_driver
XDC1 count_low  count1 vdig 0 logic_driver
XDC0 count_low  count0 vdig 0 logic_driver

* LOWNOISE, static
VLN  lownoise_source 0 {lownoise}
XDLN lownoise_source lownoise vdig 0 logic_driver

XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim=4
XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane
CL   vref 0 2p
XSEQ clk pd started lownoise count3 count2 count1 count0 ready filter vdig 0
+    corvane_seq_io
