Corvane output noise
* ------------------------------------------------------------------------------
* noise.sp -- VREF noise in both modes, filter leakage and capacitance
* ------------------------------------------------------------------------------
* KLU breaks .noise in this ngspice, so the Sparse solver is named here.
.include ../design/corvane.spice
.include include/logic_driver.spice
.include include/trim_pins.spice
.param ptat_code = 8
.param vdig      = 1.8
.option sparse

* Newton finds the macro off as readily as running, so the operating point is
* always taken from a transient that wakes it (optran below), and the gear
* method keeps that transient from ringing at its end.
.options method=gear

VDD  vdd  0 {vdd} ac 1
VDIG vdig 0 {vdig}
VPD  pd_source 0 0
XDPD pd_source pd vdig 0 logic_driver
* FILTER follows the mode select, 0 wide-band, 1 filtered
VSEL select 0 0
BFI  filter_source 0 v={vdig}*v(select)
XDFI filter_source filter vdig 0 logic_driver
XPIN p3 p2 p1 p0 t2 t1 t0 vdig 0 trim_pins ptat={ptat_code} trim=4

XDUT vdd 0 pd filter p3 p2 p1 p0 t2 t1 t0 vref started corvane
CL   vref 0 2p

* Capacitance probe on VREF, silent in the noise runs
IC   0 vref dc 0 ac 0

* Temperature as a node, for kT/C
BT   celsius 0 v=temper

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Wide-band
* ------------------------------------------------------------------------------
* The full band up to 10 MHz is what CF holds when the bypass opens.
optran 0 0 0 1u 200u 0
op
echo "op_state $&v(vref) $&v(started) $&v(xdut.xbody.xstart.run) $&v(xdut.xbody.xstart.hold) $&v(xdut.xbody.slh)"
echo "filter_state $&v(filter) $&v(xdut.xbody.xfilt.gb) $&v(vref) $&v(xdut.xbody.vraw) $&v(celsius)"
noise v(vref) VDD dec 20 10 100k 1
setplot noise1
wrdata noise_density_wideband.txt onoise_spectrum
setplot noise2
print all > noise_parts_wideband.txt
noise v(vref) VDD dec 20 10 10meg
setplot noise4
print onoise_total > noise_held.txt

* ------------------------------------------------------------------------------
* Filtered
* ------------------------------------------------------------------------------
* The DC offset of VREF from VRAW comes from a DC sweep of the mode select,
* which solves each step from the one before, so the filtered point starts
* from the settled wide-band one. A plain operating point with FILTER high
* converged only through the transient fallback at ss, where VREF charges
* through RF, so the noise point takes a fallback of 1 ms, about ten RF CF
* time constants.
dc VSEL 0 1 0.1
let last = length(v(vref)) - 1
let leak_vref = v(vref)[last]
let leak_vraw = v(xdut.xbody.vraw)[last]
let leak_gate = v(xdut.xbody.xfilt.gb)[last]
echo "leak_state $&leak_gate $&leak_vref $&leak_vraw"
alter VSEL dc=1
optran 0 0 0 1u 1m 0
op
echo "op_state $&v(vref) $&v(started) $&v(xdut.xbody.xstart.run) $&v(xdut.xbody.xstart.hold) $&v(xdut.xbody.slh)"
echo "filter_state $&v(filter) $&v(xdut.xbody.xfilt.gb) $&v(vref) $&v(xdut.xbody.vraw) $&v(celsius)"
noise v(vref) VDD dec 20 10 100k 1
setplot noise5
wrdata noise_density.txt onoise_spectrum
setplot noise6
print all > noise_parts.txt

* Total capacitance on VREF at 1 MHz, where RF no longer counts
alter VDD acmag=0
alter IC acmag=1
ac lin 1 1meg 1meg
let filter_cap_pf = 1e12/(2*pi*1e6*abs(v(vref)))
echo "filter_cap_pf = $&filter_cap_pf"
.endc
.end
