* ------------------------------------------------------------------------------
* corvane_seq_io.spice -- sequencer RTL in d_cosim with pin bridges
* ------------------------------------------------------------------------------
* The d_cosim model corvane_seq_rtl is left to the deck, because the path of
* the compiled RTL depends on where the deck runs. Its delay must exceed the
* tmax of the deck's tran line, or Icarus can be left ahead of ngspice after a
* rejected step:
*   .model corvane_seq_rtl d_cosim simulation="ivlng" delay=21n
*   + sim_args=["$ROOT/build/seq/corvane_seq_cosim.vvp"]

.subckt corvane_seq_io CLK PD STARTED LOWNOISE COUNT3 COUNT2 COUNT1 COUNT0 READY FILTER VDIG VSS

* Input threshold
* Each pin is compared with half of VDIG, so the threshold follows the logic
* supply through ramps and dips. in_low equals in_high to keep X off CLK,
* where a 0-X-1 transition would count as two rising edges.
ehalf half VSS VDIG VSS 0.5
ainputs [%vd(LOWNOISE half) %vd(COUNT3 half) %vd(COUNT2 half) %vd(COUNT1 half)
+        %vd(COUNT0 half) %vd(STARTED half) %vd(PD half) %vd(CLK half)]
+       [lownoise_d count3_d count2_d count1_d count0_d started_d pd_d clk_d] seq_input
.model seq_input adc_bridge in_low=0 in_high=0

* Sequencer RTL
* The first node of each list lands on the top bit of the wrapper's vector.
asequencer [lownoise_d count3_d count2_d count1_d count0_d started_d pd_d clk_d]
+          [filter_d ready_d] corvane_seq_rtl

* Outputs to analog levels
aoutputs [ready_d filter_d] [%vd(ready_level VSS) %vd(filter_level VSS)] seq_output
.model seq_output dac_bridge out_low=0 out_high=1 out_undef=0.5
bready  ready_drive  VSS v=v(ready_level,VSS)*v(VDIG,VSS)
bfilter filter_drive VSS v=v(filter_level,VSS)*v(VDIG,VSS)

* READY buffer
xn1 ready_mid ready_drive VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 ready_mid ready_drive VDIG VDIG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 READY     ready_mid   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 READY     ready_mid   VDIG VDIG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* FILTER buffer
xn3 filter_mid filter_drive VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 filter_mid filter_drive VDIG VDIG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4 FILTER     filter_mid   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 FILTER     filter_mid   VDIG VDIG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends corvane_seq_io
