Corvane start-up, brown-out dip with PD low
* ------------------------------------------------------------------------------
* dip.sp -- running macro, VDD dips to 1.0 V for 10 us with PD low
* ------------------------------------------------------------------------------
* The macro wakes from a fast ramp as in fast_ramp.sp and has settled with
* READY high before the dip.
.include ../../design/corvane.spice
.include ../include/logic_driver.spice
.include ../include/trim_pins.spice
.include ../include/corvane_seq_io.spice
.include ../include/startup_rig.spice
.param ptat_code = 8
.param lownoise  = 1
.param vdig      = 1.8
.param edge      = 5n

* Sequencer RTL
* The d_cosim delay is kept above the tmax of the tran line. With a shorter
* delay, d_cosim cuts a step back to a READY edge that Icarus has already
* reached, and if ngspice rejects the shortened step as well, time runs
* backwards in the Icarus shim and the run is void.
.model corvane_seq_rtl d_cosim simulation="ivlng" delay=21n
+ sim_args=["$ROOT/build/seq/corvane_seq_cosim.vvp"]

* supplies
VDD  vdd  0 pwl(0 0 10u {vdd} 32u {vdd} 34u 1.0 44u 1.0 46u {vdd} 76u {vdd})
VDIG vdig 0 pwl(0 0 10u {vdd} 32u {vdd} 34u 1.0 44u 1.0 46u {vdd} 76u {vdd})

* power-on reset
VPD  pd_source 0 pwl(0 1 11u 1 {11u+edge} 0)

.control
tran 20n 76u 0 20n uic
set wr_singlescale
set wr_vecnames
linearize
wrdata dip.txt v(vdd) v(vref) v(ready) v(started) v(pd) v(filter) v(xdut.xbody.vraw)
.endc
.end
