Corvane output filter alone, time constant with the bypass off
* ------------------------------------------------------------------------------
* filter_rc.sp -- filter alone, RF and CF from the AC corner
* ------------------------------------------------------------------------------
* The time constant is read as 1 / (2 pi f3dB) of VREF over VRAW. A second
* copy, with VREF held 10 mV below VRAW, gives RF from its DC current, and the
* total capacitance on VREF follows as tau / RF.
.include ../design/corvane_filter.spice
.include include/logic_driver.spice
.param vdig = 1.8

* ------------------------------------------------------------------------------
* Supplies and logic pins
* ------------------------------------------------------------------------------
* FILTER and SLB high, so GB is low and the bypass is off.

VDD   vdd  0 {vdd}
VDIG  vdig 0 {vdig}

VFIL  filter_in 0 {vdig}
VSLB  slb_in    0 {vdig}
XDFIL filter_in filter vdig 0 logic_driver
XDSLB slb_in    slb    vdig 0 logic_driver

* ------------------------------------------------------------------------------
* Filters
* ------------------------------------------------------------------------------

VRAW  vraw 0 dc 0.5 ac 1
XDUT  vdd 0 vraw vref filter slb corvane_filter
CL    vref 0 2p

VRAWR vrawr 0 0.5
XRES  vdd 0 vrawr vrefr filter slb corvane_filter
VHOLD vrefr 0 0.49

.control
op
let rf_mohm = 0.01 / i(vhold) / 1e6
echo "rf_mohm = $&rf_mohm"
set rf_value = "$&rf_mohm"

ac dec 100 10 100k
meas ac f3db when vdb(vref)=-3.0103 fall=1
let filter_tau_us = 1e6 / (2 * pi * f3db)
let cf_total_pf = filter_tau_us / $rf_value
echo "filter_tau_us = $&filter_tau_us"
echo "cf_total_pf = $&cf_total_pf"
.endc
.end
