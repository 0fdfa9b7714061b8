Sequencer co-simulation through d_cosim
* ------------------------------------------------------------------------------
* seq_cosim.sp -- READY and FILTER timing at COUNT 8 and 0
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
+                   25.2u 0 {25.2u+edge} {vdig} 29.2u {vdig} {29.2u+edge} 0)
xpd pd_source PD VDIG 0 logic_driver

vstarted started_source 0 pwl(0 0 4.3u 0 {4.3u+edge} {vdig}
+                             25.7u {vdig} {25.7u+edge} 0 31.3u 0 {31.3u+edge} {vdig}
+                             44.3u {vdig} {44.3u+edge} 0 46.6u 0 {46.6u+edge} {vdig})
xstarted started_source STARTED VDIG 0 logic_driver

* Low-noise mode, dropped and raised again with READY high
vlownoise lownoise_source 0 pwl(0 {vdig} 59.3u {vdig} {59.3u+edge} 0
+                               64.3u 0 {64.3u+edge} {vdig})
xlownoise lownoise_source LOWNOISE VDIG 0 logic_driver

* COUNT = 8, then 0 while PD is high
vcount3 count3_source 0 pwl(0 {vdig} 27u {vdig} {27u+edge} 0)
vcount0 count0_source 0 0
xcount3 count3_source COUNT3 VDIG 0 logic_driver
xcount2 count0_source COUNT2 VDIG 0 logic_driver
xcount1 count0_source COUNT1 VDIG 0 logic_driver
xcount0 count0_source COUNT0 VDIG 0 logic_driver

* Sequencer
xsequencer CLK PD STARTED LOWNOISE COUNT3 COUNT2 COUNT1 COUNT0 READY FILTER VDIG 0
+          corvane_seq_io
cready  READY  0 20f
cfilter FILTER 0 20f

.save v(CLK) v(PD) v(STARTED) v(LOWNOISE) v(READY) v(FILTER) v(VDIG)
.tran 2n 77u

* READY figures
.meas tran clock_edge         when v(CLK)={vdig/2}     rise=1
.meas tran started_rise_8     when v(STARTED)={vdig/2} rise=1
.meas tran ready_rise_8       when v(READY)={vdig/2}   rise=1
.meas tran pd_rise            when v(PD)={vdig/2}      rise=1
.meas tran ready_fall_pd      when v(READY)={vdig/2}   fall=1
.meas tran started_rise_0     when v(STARTED)={vdig/2} rise=2
.meas tran ready_rise_0       when v(READY)={vdig/2}   rise=2
.meas tran started_fall       when v(STARTED)={vdig/2} fall=2
.meas tran ready_fall_started when v(READY)={vdig/2}   fall=2
.meas tran started_rise_again when v(STARTED)={vdig/2} rise=3
.meas tran ready_rise_again   when v(READY)={vdig/2}   rise=3

* FILTER figures
.meas tran filter_rise_8        when v(FILTER)={vdig/2}   rise=1
.meas tran filter_fall_pd       when v(FILTER)={vdig/2}   fall=1
.meas tran filter_rise_0        when v(FILTER)={vdig/2}   rise=2
.meas tran filter_fall_started  when v(FILTER)={vdig/2}   fall=2
.meas tran filter_rise_again    when v(FILTER)={vdig/2}   rise=3
.meas tran lownoise_fall        when v(LOWNOISE)={vdig/2} fall=1
.meas tran filter_fall_lownoise when v(FILTER)={vdig/2}   fall=3
.meas tran lownoise_rise        when v(LOWNOISE)={vdig/2} rise=1
.meas tran filter_rise_lownoise when v(FILTER)={vdig/2}   rise=4

* FILTER while READY is low, in each wake-up
.meas tran supply              find v(VDIG) at=1u
.meas tran filter_peak_8       max v(FILTER) from=1u    to=14.9u
.meas tran filter_peak_0       max v(FILTER) from=25.3u to=33.9u
.meas tran filter_peak_again   max v(FILTER) from=44.4u to=48.9u

.end
