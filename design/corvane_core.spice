* ------------------------------------------------------------------------------
* corvane_core.spice -- current-mode bandgap core with trim
* ------------------------------------------------------------------------------
* Junctions: AD = AS = 0.29 W and PD = PS = 2 (W + 0.29 nf) on every MOS.
* Resistors are one unit of res_high_po (w 1.41, l 29, about 7 kohm) so that
* head and body share every ratio and the resistor TC cancels in VREF.

.subckt corvane_core VDD VSS VG TAPA TAPB VREF PTAT3 PTAT2 PTAT1 PTAT0
+ TRIM2 TRIM1 TRIM0

* ------------------------------------------------------------------------------
* Mirrors
* ------------------------------------------------------------------------------
* 480 um2 at long L for 0.2% current match
XMP1   VA   VG   VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=16 nf=3 ad=8.7 as=8.7 pd=61.7 ps=61.7
XMP2   VB   VG   VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=16 nf=3 ad=8.7 as=8.7 pd=61.7 ps=61.7
XMP3   T7   VG   VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=16 nf=3 ad=8.7 as=8.7 pd=61.7 ps=61.7

* ------------------------------------------------------------------------------
* Weak-inversion pair, 8:1
* ------------------------------------------------------------------------------
* W/L 60 keeps 2.5 uA deep in weak inversion, 240 um2 units for the 3x3 array
XMN1  VA VA VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=247 ps=247
XMN21 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=247 ps=247
XMN22 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=247 ps=247
XMN23 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=247 ps=247
XMN24 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=247 ps=247
XMN25 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=247 ps=247
XMN26 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=247 ps=247
XMN27 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=247 ps=247
XMN28 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=247 ps=247

* ------------------------------------------------------------------------------
* R0 with PTAT trim
* ------------------------------------------------------------------------------
* 5.5 units fixed, then 8/8, 4/8, 2/8 and 1/8 of a unit, each shorted by its
* bit, so R0 = (5.5 + (15 - code)/8) units and code 8 gives 6.375 units.
XR0F1    VB    F1    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR0F2    F1    F2    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR0F3    F2    F3    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR0F4    F3    F4    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR0F5    F4    P4    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR0H1    P4    P3a   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR0H2    P4    P3a   VSS sky130_fd_pr__res_high_po w=1.41 l=29
* bit 3
XR031    P3a   P3    VSS sky130_fd_pr__res_high_po w=1.41 l=29
* bit 2
XR021    P3    P2    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR022    P3    P2    VSS sky130_fd_pr__res_high_po w=1.41 l=29
* bit 1
XR011    P2    P1    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR012    P2    P1    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR013    P2    P1    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR014    P2    P1    VSS sky130_fd_pr__res_high_po w=1.41 l=29
* bit 0
XR001    P1    VN    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR002    P1    VN    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR003    P1    VN    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR004    P1    VN    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR005    P1    VN    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR006    P1    VN    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR007    P1    VN    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR008    P1    VN    VSS sky130_fd_pr__res_high_po w=1.41 l=29

* 36 um at L 0.15 gives 44 ohm at ss, -40 C and 1.62 V with sources at 0.45 V
XMS3 P3a  PTAT3 P3   VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=74.3 ps=74.3
XMS2 P3   PTAT2 P2   VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=74.3 ps=74.3
XMS1 P2   PTAT1 P1   VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=74.3 ps=74.3
XMS0 P1   PTAT0 VN   VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=74.3 ps=74.3

* ------------------------------------------------------------------------------
* R1 strings, tap at 13 of 21 units
* ------------------------------------------------------------------------------
XR1AT1   VA    AT1   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AT2   AT1   AT2   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AT3   AT2   AT3   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AT4   AT3   AT4   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AT5   AT4   AT5   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AT6   AT5   AT6   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AT7   AT6   AT7   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AT8   AT7   TAPA  VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB1   TAPA  AB1   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB2   AB1   AB2   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB3   AB2   AB3   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB4   AB3   AB4   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB5   AB4   AB5   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB6   AB5   AB6   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB7   AB6   AB7   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB8   AB7   AB8   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB9   AB8   AB9   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB10  AB9   AB10  VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB11  AB10  AB11  VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB12  AB11  AB12  VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1AB13  AB12  VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BT1   VB    BT1   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BT2   BT1   BT2   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BT3   BT2   BT3   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BT4   BT3   BT4   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BT5   BT4   BT5   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BT6   BT5   BT6   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BT7   BT6   BT7   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BT8   BT7   TAPB  VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB1   TAPB  BB1   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB2   BB1   BB2   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB3   BB2   BB3   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB4   BB3   BB4   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB5   BB4   BB5   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB6   BB5   BB6   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB7   BB6   BB7   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB8   BB7   BB8   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB9   BB8   BB9   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB10  BB9   BB10  VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB11  BB10  BB11  VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB12  BB11  BB12  VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR1BB13  BB12  VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=29

* ------------------------------------------------------------------------------
* R2 with output taps
* ------------------------------------------------------------------------------
* 13 1/8 units to T0, then seven steps of a quarter unit (four in parallel)
XR2F1    VSS   Q1    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F2    Q1    Q2    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F3    Q2    Q3    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F4    Q3    Q4    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F5    Q4    Q5    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F6    Q5    Q6    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F7    Q6    Q7    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F8    Q7    Q8    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F9    Q8    Q9    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F10   Q9    Q10   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F11   Q10   Q11   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F12   Q11   Q12   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2F13   Q12   Q13   VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2E1    Q13   T0    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2E2    Q13   T0    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2E3    Q13   T0    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2E4    Q13   T0    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2E5    Q13   T0    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2E6    Q13   T0    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2E7    Q13   T0    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2E8    Q13   T0    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S11   T0    T1    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S12   T0    T1    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S13   T0    T1    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S14   T0    T1    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S21   T1    T2    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S22   T1    T2    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S23   T1    T2    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S24   T1    T2    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S31   T2    T3    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S32   T2    T3    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S33   T2    T3    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S34   T2    T3    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S41   T3    T4    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S42   T3    T4    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S43   T3    T4    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S44   T3    T4    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S51   T4    T5    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S52   T4    T5    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S53   T4    T5    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S54   T4    T5    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S61   T5    T6    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S62   T5    T6    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S63   T5    T6    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S64   T5    T6    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S71   T6    T7    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S72   T6    T7    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S73   T6    T7    VSS sky130_fd_pr__res_high_po w=1.41 l=29
XR2S74   T6    T7    VSS sky130_fd_pr__res_high_po w=1.41 l=29

* ------------------------------------------------------------------------------
* Tap select
* ------------------------------------------------------------------------------
* nMOS alone: a pMOS would be off at 0.5 V, and the tree carries no DC current
XMT0  M01  TRIM0B T0   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1  M01  TRIM0  T1   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2  M23  TRIM0B T2   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3  M23  TRIM0  T3   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4  M45  TRIM0B T4   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5  M45  TRIM0  T5   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6  M67  TRIM0B T6   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7  M67  TRIM0  T7   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU0  M03  TRIM1B M01  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU1  M03  TRIM1  M23  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2  M47  TRIM1B M45  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3  M47  TRIM1  M67  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMV0  VREF TRIM2B M03  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMV1  VREF TRIM2  M47  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim inverters
XMIP2 TRIM2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 TRIM2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP1 TRIM1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 TRIM1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP0 TRIM0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN0 TRIM0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends corvane_core
