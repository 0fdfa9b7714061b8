* ------------------------------------------------------------------------------
* corvane_startup.spice -- start-up injection and release detector
* ------------------------------------------------------------------------------
* Junctions: AD = AS = 0.29 W and PD = PS = 2 (W + 0.29 nf) on every MOS.

.subckt corvane_startup VDD VSS VG TAPA S1 PB NB PDH STARTED

* ------------------------------------------------------------------------------
* Sensing branch
* ------------------------------------------------------------------------------
* one eighth of a core branch, against a sink mirrored from the OTA bias
XMPS   SENSE VG    VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=12 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMNS1  SENSE NB    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Extra sink while not started raises the release current above the drop-out
* current, so a slow collapse is seen as a brown-out.
XMNS2  SENSE NB    SX  VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS3  SX    INJ   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMNSP  SENSE PDH   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Hysteretic inverter
* ------------------------------------------------------------------------------
XMH1   HP    SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2   INJ   SENSE HP  VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3   INJ   SENSE HN  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH4   HN    SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH5   HP    INJ   VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH6   HN    INJ   VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STARTED
XMI1   STARTED INJ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2   STARTED INJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Injection into TAPA
* ------------------------------------------------------------------------------
* about 1 uA from the OTA bias line while STARTED is low and PD is low
XMJ1   J1    PB      VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMJ2   J2    STARTED J1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ3   TAPA  PDH     J2  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Slew boost into S1
* ------------------------------------------------------------------------------
* About 4 uA into the OTA first-stage output while starting, released with the
* injection. The Miller capacitor alone slews the mirror gates at Itail/Cc,
* which is too slow at ss and -40 C, and a direct VG sink loses to the second
* stage load once the Miller capacitor has pulled S1 below ground.
XMB1   B1    PB      VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
XMB2   B2    STARTED B1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3   S1    PDH     B2  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends corvane_startup
