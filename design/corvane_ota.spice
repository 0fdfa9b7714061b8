* ------------------------------------------------------------------------------
* corvane_ota.spice -- two-stage Miller OTA, pMOS input
* ------------------------------------------------------------------------------
* INN takes TAPA and INP takes TAPB, so OUT (VG) rises when TAPB rises.
* Junctions: AD = AS = 0.29 W and PD = PS = 2 (W + 0.29 nf) on every MOS.

.subckt corvane_ota VDD VSS INP INN OUT S1 PDH PB NB

* ------------------------------------------------------------------------------
* Bias branch
* ------------------------------------------------------------------------------
* About 1 uA from (VDD - VGS) over 1.3 Mohm. It never comes from VG, because
* the start-up acts through this OTA while the core is off.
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

* pMOS bias line
XMNP   PB   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB   PB   PB   VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
XMPT   TAIL PB   VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* weak inversion, n-well tied to the common source to save VSG at ss cold
XM1    D1   INN  TAIL TAIL sky130_fd_pr__pfet_01v8 w=240 l=4 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9
XM2    S1   INP  TAIL TAIL sky130_fd_pr__pfet_01v8 w=240 l=4 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9

XM3    D1   D1   VSS  VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM4    S1   D1   VSS  VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* ten times M4 at ten times its current, so S1 sits at VGS(M3)
XM5    OUT  S1   VSS  VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
XM6    OUT  PB   VDD  VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6

* Miller RC
XCC    S1   CZ   sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XRZ    CZ   OUT  VSS sky130_fd_pr__res_high_po w=1.41 l=29

.ends corvane_ota
