Sequencer co-simulation through d_cosim
* ------------------------------------------------------------------------------
* seq_cosim.sp -- READY timing at COUNT 8 and 0
* ------------------------------------------------------------------------------
* Runs from the project root (ngspice -b tests/cases/seq_cosim.sp).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.include ../../benches/include/logic_driver.spice
.include ../../benches/include/corvane_seq_io.spice

.model corvane_seq_rtl d_cosim simulation="ivlng"
+ sim_args=["build/seq/corvane_seq_cosim.vvp"]

.param vdig = 1.8
.param edge = 5n

* Supply
vdig VDIG 0 {vdig}

* Clock, 1 MHz through the pin's source impedance
vclock clock_source 0 pulse(0 {vdig} 0 {edge} {edge} {0.5u-edge} 1u)
rclock clock_source CLK 2k
cclock CLK 0 50f

* Power-down and start-up release
vpd pd_source 0 pwl(0 {vdig} 2.2u {vdig} {2.2u+edge} 0
+                   18.2u 0 {18.2u+edge} {vdig} 22.2u {vdig} {22.2u+edge} 0)
xpd pd_source PD VDIG 0 logic_driver

vstarted started_source 0 pwl(0 0 4.3u 0 {4.3u+edge} {vdig}
+                             18.7u {vdig} {18.7u+edge} 0 24.3u 0 {24.3u+edge} {vdig}
+                             30.3u {vdig} {30.3u+edge} 0 32.6u 0 {32.6u+edge} {vdig})
xstarted started_source STARTED VDIG 0 logic_driver

* COUNT = 8, then 0 while PD is high
vcount3 count3_source 0 pwl(0 {vdig} 20u {vdig} {20u+edge} 0)
vcount0 count0_source 0 0
xcount3 count3_source COUNT3 VDIG 0 logic_driver
xcount2 count0_source COUNT2 VDIG 0 logic_driver
xcount1 count0_source COUNT1 VDIG 0 logic_driver
xcount0 count0_source COUNT0 VDIG 0 logic_driver

* Sequencer
xsequencer CLK PD STARTED COUNT3 COUNT2 COUNT1 COUNT0 READY VDIG 0 corvane_seq_io
cready READY 0 20f

.save v(CLK) v(PD) v(STARTED) v(READY)
.tran 2n 37u

* Figures
.meas tran clock_edge      when v(CLK)={vdig/2}     rise=1
.meas tran started_rise_8  when v(STARTED)={vdig/2} rise=1
.meas tran ready_rise_8    when v(READY)={vdig/2}   rise=1
.meas tran pd_rise         when v(PD)={vdig/2}      rise=1
.meas tran ready_fall_pd   when v(READY)={vdig/2}   fall=1
.meas tran started_rise_0  when v(STARTED)={vdig/2} rise=2
.meas tran ready_rise_0    when v(READY)={vdig/2}   rise=2
.meas tran started_fall    when v(STARTED)={vdig/2} fall=2
.meas tran ready_fall_started when v(READY)={vdig/2} fall=2
.meas tran started_rise_again when v(STARTED)={vdig/2} rise=3
.meas tran ready_rise_again   when v(READY)={vdig/2}   rise=3

.end
