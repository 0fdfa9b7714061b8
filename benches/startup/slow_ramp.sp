Corvane start-up, slow supply ramp with PD low
* ------------------------------------------------------------------------------
* slow_ramp.sp -- VDD creeps through the detector's release with PD low
* ------------------------------------------------------------------------------
* PD is held low from the start, with no power-on reset, so that the start-up
* detector sees the supply creep at about 3 mV/us through the level where it
* can first release (1.0 to 1.5 V over the corners). Below 0.8 V nothing
* releases, and the ramp is fast there. The step and the d_cosim delay are
* five times those of the other cases to keep the run short, so READY
* follows the RTL by 101 ns here. LOWNOISE is low, as a mode register holds it
* out of reset. With LOWNOISE high the filter engages while the core tap still
* follows the creeping supply, and VREF then lags it by RF CF.
.include ../../design/corvane.spice
.include ../include/logic_driver.spice
.include ../include/trim_pins.spice
.include ../include/corvane_seq_io.spice
.include ../include/startup_rig.spice
.param ptat_code = 8
.param lownoise  = 0
.param vdig      = 1.8
.param edge      = 5n

* Sequencer RTL
* The d_cosim delay is kept above the tmax of the tran line. With a shorter
* delay, d_cosim cuts a step back to a READY edge that Icarus has already
* reached, and if ngspice rejects the shortened step as well, time runs
* backwards in the Icarus shim and the run is void.
.model corvane_seq_rtl d_cosim simulation="ivlng" delay=101n
+ sim_args=["$ROOT/build/seq/corvane_seq_cosim.vvp"]

* supplies
VDD  vdd  0 pwl(0 0 10u 0.8 310u {vdd} 340u {vdd})
VDIG vdig 0 pwl(0 0 10u 0.8 310u {vdd} 340u {vdd})

VPD  pd_source 0 0

.control
tran 100n 340u 0 100n uic
set wr_singlescale
set wr_vecnames
linearize
wrdata slow_ramp.txt v(vdd) v(vref) v(ready) v(started) v(pd) v(filter) v(xdut.xbody.vraw)
.endc
.end
