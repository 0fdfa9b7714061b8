* ------------------------------------------------------------------------------
* corvane_pd.spice -- power-down buffer, undervoltage lockout and clamps
* ------------------------------------------------------------------------------
* Junctions: AD = AS = 0.29 W and PD = PS = 2 (W + 0.29 nf) on every MOS.

.subckt corvane_pd VDD VSS PD PDH PDB SLH SLB VG S1 VRAW PB NB NS

* PD buffer
XMB1   PDB  PD   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2   PDB  PD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3   PDH  PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4   PDH  PDB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Undervoltage lockout
* ------------------------------------------------------------------------------
* Four L = 16 pMOS in series with their gates at VSS against an NB mirror of
* about 1/6 of the bias current. UX rises at 1.45 to 1.5 V at -40 C and 1.2 to
* 1.3 V at 125 C, about one core mirror VSG, and a fifth less sink once up
* lowers the fall by about 50 mV. The bias stays on while locked out, so the lockout draws
* nothing in power-down and cannot release itself.
XMUP1  UP1  VSS  VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUP2  UP2  VSS  UP1 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUP3  UP3  VSS  UP2 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUP4  UX   VSS  UP3 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUN1  UX   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUN2  UX   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUN3  UN   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUN4  UX   UVL  UN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUI1  UVL  UX   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUI2  UVL  UX   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Sleep is PD or lockout
XMS1   SLH  PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2   SLH  UX   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3   SLH  PDB  S3  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4   S3   UX   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5   SLB  SLH  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6   SLB  SLH  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Sleep clamps
* ------------------------------------------------------------------------------
* VG pull-up, mirrors off
XMPU   VG   SLB  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S1 is held at VDD, so the output device is off on entry and at wake-up
XMCL   S1   SLB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Core tap to ground
* The clamp sits on VRAW, ahead of the output filter, because its leakage at
* 125 C would otherwise flow through RF and pull VREF down by a millivolt or
* more. VREF empties through the filter's bypass, which conducts in sleep.
XMRD   VRAW SLH  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bias line clamps
* ------------------------------------------------------------------------------
* Each OTA bias line is only cut at its source in power-down, and its gate
* charge would otherwise leak away through mirrors of up to eight times for
* tens of us. L = 1 keeps their leakage at 125 C far below the 1 to 2 uA of
* each line, and they still empty its 1 to 3 pF within 0.1 us.
XMCNB  NB   PDH  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNS  NS   PDH  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCPB  PB   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends corvane_pd
