* ------------------------------------------------------------------------------
* corvane_ota.spice -- two-stage Miller OTA, pMOS input, output from VDD
* ------------------------------------------------------------------------------
* INN takes TAPA and INP takes TAPB, so OUT (VG) rises when TAPB rises.
* Junctions: AD = AS = 0.29 W and PD = PS = 2 (W + 0.29 nf) on every MOS.

.subckt corvane_ota VDD VSS INP INN OUT S1 PDH PB NB NS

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

* pMOS bias line, 2 uA so that the bias lines wake within a few us
XMNP   PB   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPB   PB   PB   VDD  VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2

* ------------------------------------------------------------------------------
* Folded-cascode bias
* ------------------------------------------------------------------------------
* Sink line: 2 uA into a diode of three L = 20 devices in series. The
* start-up adds about 8 uA until release, because the line carries the gates
* of the long sinks.
XMPS   NS   PB   VDD  VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
XMSBA  NS   NS   ESA  VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMSBB  ESA  NS   ESB  VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMSBC  ESB  NS   VSS  VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Cascode line, about 0.4 V above the fold nodes
XMPC   NC   PB   VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMCB   NC   NC   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* 4 uA tail, 2 uA a side for a low input noise. The tail is mirrored from the
* sink line, so that it never runs ahead of the sinks. A tail that did
* charged the pair's n-well and gates to VDD at ss and -40 C, and the loop
* then sat for several us at 55% of its current.
XMNT1  PT   NS   ET1  VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT2  ET1  NS   ET2  VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT3  ET2  NS   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPTD  PT   PT   VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPT   TAIL PT   VDD  VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3

* Weak inversion, n-well tied to the tail to save VSG at ss cold
XM1    F1   INN  TAIL TAIL sky130_fd_pr__pfet_01v8 w=240 l=4 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9
XM2    F2   INP  TAIL TAIL sky130_fd_pr__pfet_01v8 w=240 l=4 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9

* 3.5 uA sinks, three of L = 20 in series, for low flicker noise and offset.
* Each sink carries nearly the whole tail, so that the fold never runs dry on
* one side when the input is driven hard. With sinks below the tail current,
* S1 slewed at 1 uA and the loop took 13 us to recover from a brown-out.
XMS1A  F1   NS   E1A  VSS sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
XMS1B  E1A  NS   E1B  VSS sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
XMS1C  E1B  NS   VSS  VSS sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
XMS2A  F2   NS   E2A  VSS sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
XMS2B  E2A  NS   E2B  VSS sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2
XMS2C  E2B  NS   VSS  VSS sky130_fd_pr__nfet_01v8 w=14 l=20 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2

* cascodes, wide for a low VGS
XMC1   D5   NC   F1   VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
XMC2   S1   NC   F2   VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2

* pMOS load of 1.5 uA to VDD, so S1 sits one VSG below VDD like the
* output device
XM7    D5   D5   VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8    S1   D5   VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* pMOS from VDD: above the loop crossover the Miller capacitor turns M9 into
* a diode, so VG follows VDD and the mirrors see no ripple.
XM9    OUT  S1   VDD  VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=13.92 as=13.92 pd=98.3 ps=98.3
XM10   OUT  NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=6 ad=6.96 as=6.96 pd=51.5 ps=51.5

* Miller RC, MIM units of 30 by 30 um. Three Rz units gave 7 to 10 degrees
* more margin than two, and 58 degrees at ss, -40 C with low resistance.
XCC1   S1   CZ   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2   S1   CZ   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3   S1   CZ   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC4   S1   CZ   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC5   S1   CZ   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC6   S1   CZ   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC7   S1   CZ   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC8   S1   CZ   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRZ1   CZ   RZ1  VSS sky130_fd_pr__res_high_po w=1.41 l=29
XRZ2   RZ1  RZ2  VSS sky130_fd_pr__res_high_po w=1.41 l=29
XRZ3   RZ2  OUT  VSS sky130_fd_pr__res_high_po w=1.41 l=29

.ends corvane_ota
