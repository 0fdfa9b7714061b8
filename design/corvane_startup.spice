* ------------------------------------------------------------------------------
* corvane_startup.spice -- start-up injection and release detector
* ------------------------------------------------------------------------------
* Junctions: AD = AS = 0.29 W and PD = PS = 2 (W + 0.29 nf) on every MOS.

.subckt corvane_startup VDD VSS VG TAPA S1 PB NB NS PDH PDB STARTED

* ------------------------------------------------------------------------------
* Sensing branch
* ------------------------------------------------------------------------------
* One sixth of a core branch into a kit resistor. The detector trips on the
* nMOS threshold, not on a current taken from VDD, so a brown-out cannot
* release it at low core current. The threshold falls with temperature and
* process the way the core's dead zone does.
XMPS   SENSE VG    VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.6 ps=10.6

* 800 kohm until release, 1.4 Mohm after it, for hysteresis in current
XRSA1  SENSE SA1   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSA2  SA1   SA2   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSA3  SA2   SA3   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSA4  SA3   SA4   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSA5  SA4   SA5   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSA6  SA5   SA6   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSA7  SA6   SA7   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSA8  SA7   SB    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSB1  SB    SC1   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSB2  SC1   SC2   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSB3  SC2   SC3   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSB4  SC3   SC4   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSB5  SC4   SC5   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSB6  SC5   VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMSB   SB    INJ   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMNSP  SENSE PDH   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold detector, pulled up by 1/16 of the bias line current
XMD    DET   SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDU   DET   PB    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The bias line is dead in power-down, so DET is held high there.
XMDP   DET   PDB   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Hysteretic inverter
* ------------------------------------------------------------------------------
XMH1   HP    DET   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2   RUN   DET   HP  VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3   RUN   DET   HN  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH4   HN    DET   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH5   HP    RUN   VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH6   HN    RUN   VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INJ and STARTED
XMI3   INJ   RUN   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4   INJ   RUN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
* Slew boost
* ------------------------------------------------------------------------------
* While starting, about 4 uA into S1 holds the output device off and 8 uA
* out of VG pulls the mirror gates down. Both are released with the
* injection, after which the Miller capacitor sets the final approach, so
* that VREF settles from a long power-down with little overshoot.
XMB1   B1    PB      VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
XMB2   B2    STARTED B1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3   S1    PDH     B2  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK1   K1    NB      VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
XMK2   VG    INJ     K1  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* About 16 uA into the OTA sink line until release. The line carries the gates
* of the long sinks, and without this the OTA first stage woke after the
* release and VREF sagged for several us.
XMN1   N1    PB      VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=4 nf=16 ad=37.12 as=37.12 pd=265.3 ps=265.3
XMN2   N2    STARTED N1  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3   NS    PDH     N2  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends corvane_startup
