Corvane power-down stage alone, core tap hold in sleep
* ------------------------------------------------------------------------------
* pd_hold.sp -- power-down stage alone, VRAW held against 1 uA
* ------------------------------------------------------------------------------
* 1 uA is far above what gate loads leak at 125 C and covers the mean current
* that a supervisor's comparator can kick back into VREF, which reaches VRAW
* through the output filter's bypass in sleep.
.include ../design/corvane_pd.spice
.include include/logic_driver.spice
.param vdig = 1.8

* ------------------------------------------------------------------------------
* OTA bias lines
* ------------------------------------------------------------------------------
* Copied from corvane_ota, so that PDH cuts them and the stage's clamps meet
* the same lines as in the macro. The lockout runs from NB.
.subckt bench_bias VDD VSS PDH PB NB NS
XMCUT  RB0  PDH  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1   RB0  RB1  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB2   RB1  RB2  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB3   RB2  RB3  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB4   RB3  RB4  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB5   RB4  RB5  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB6   RB5  RB6  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB7   RB6  RB7  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB8   RB7  RB8  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB9   RB8  RB9  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB10  RB9  RB10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB11  RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB12  RB11 RB12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRB13  RB12 NB   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMNB   NB   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP   PB   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPB   PB   PB   VDD  VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
XMPS   NS   PB   VDD  VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
XMSBA  NS   NS   ESA  VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMSBB  ESA  NS   ESB  VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMSBC  ESB  NS   VSS  VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends bench_bias

* ------------------------------------------------------------------------------
* Sleep hold
* ------------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VDIG  vdig 0 {vdig}

VPD   pd_in 0 {vdig}
XDPD  pd_in pd vdig 0 logic_driver
XDUT  vdd 0 pd pdh pdb slh slb vg s1 vraw pb nb ns corvane_pd
XBIAS vdd 0 pdh pb nb ns bench_bias
IKICK 0 vraw 1u

* ------------------------------------------------------------------------------
* Lockout release
* ------------------------------------------------------------------------------
* A second stage with PD low on a supply that creeps up at 8 to 10 mV/us.
* UVL falls where the lockout lets go.

VRAMP vramp 0 pwl(0 0 200u {vdd})
VPDR  pdr_in 0 0
XDPDR pdr_in pdr vdig 0 logic_driver
XRAMP vramp 0 pdr pdhr pdbr slhr slbr vgr s1r vrawr pbr nbr nsr corvane_pd
XBR   vramp 0 pdhr pbr nbr nsr bench_bias

.control
save v(vraw) v(vramp) v(xramp.uvl)
tran 100n 200u
meas tran vraw_avg avg v(vraw) from=150u to=200u
let vraw_hold_mv = 1e3 * vraw_avg
echo "vraw_hold_mv = $&vraw_hold_mv"
let uvl_half = v(xramp.uvl) - 0.5 * v(vramp)
meas tran release_v find v(vramp) when uvl_half=0 fall=last
echo "uvlo_release_v = $&release_v"
.endc
.end
