* ------------------------------------------------------------------------------
* corvane_filter.spice -- output RC filter and its bypass
* ------------------------------------------------------------------------------
* Junctions: AD = AS = 0.29 W and PD = PS = 2 (W + 0.29 nf) on every MOS.

.subckt corvane_filter VDD VSS VRAW VREF FILTER SLB

* ------------------------------------------------------------------------------
* Bypass drive
* ------------------------------------------------------------------------------
* The bypass conducts unless FILTER is high with the macro awake, so every
* wake-up and every sleep passes through it.
XMG1   GB    FILTER VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2   GB    SLB    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3   GB    FILTER GN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4   GN    SLB    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------
* nMOS with its body at VSS, because a pMOS well at VDD would couple ripple
* into VREF. Minimum size keeps the charge it injects when it opens near
* 0.3 fC and its junction leakage into RF low, and it is still about 4 kohm
* against the core's 100 kohm at ss and 1.62 V.
XMBY   VRAW  GB     VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* RF
* ------------------------------------------------------------------------------
* 84 units of res_high_po, w 0.35 l 100 (about 100 kohm each), 8.4 Mohm at
* typical and 7.9 Mohm at ff and 125 C, so that RF (CF + 2 pF) stays above
* 64 us at every corner. res_xhigh_po is not used, because ngspice leaves its
* body without thermal noise.
XRF1   VRAW  F1    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF2   F1    F2    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF3   F2    F3    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF4   F3    F4    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF5   F4    F5    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF6   F5    F6    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF7   F6    F7    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF8   F7    F8    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF9   F8    F9    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF10  F9    F10   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF11  F10   F11   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF12  F11   F12   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF13  F12   F13   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF14  F13   F14   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF15  F14   F15   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF16  F15   F16   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF17  F16   F17   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF18  F17   F18   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF19  F18   F19   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF20  F19   F20   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF21  F20   F21   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF22  F21   F22   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF23  F22   F23   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF24  F23   F24   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF25  F24   F25   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF26  F25   F26   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF27  F26   F27   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF28  F27   F28   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF29  F28   F29   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF30  F29   F30   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF31  F30   F31   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF32  F31   F32   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF33  F32   F33   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF34  F33   F34   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF35  F34   F35   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF36  F35   F36   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF37  F36   F37   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF38  F37   F38   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF39  F38   F39   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF40  F39   F40   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF41  F40   F41   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF42  F41   F42   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF43  F42   F43   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF44  F43   F44   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF45  F44   F45   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF46  F45   F46   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF47  F46   F47   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF48  F47   F48   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF49  F48   F49   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF50  F49   F50   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF51  F50   F51   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF52  F51   F52   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF53  F52   F53   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF54  F53   F54   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF55  F54   F55   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF56  F55   F56   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF57  F56   F57   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF58  F57   F58   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF59  F58   F59   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF60  F59   F60   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF61  F60   F61   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF62  F61   F62   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF63  F62   F63   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF64  F63   F64   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF65  F64   F65   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF66  F65   F66   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF67  F66   F67   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF68  F67   F68   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF69  F68   F69   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF70  F69   F70   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF71  F70   F71   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF72  F71   F72   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF73  F72   F73   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF74  F73   F74   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF75  F74   F75   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF76  F75   F76   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF77  F76   F77   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF78  F77   F78   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF79  F78   F79   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF80  F79   F80   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF81  F80   F81   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF82  F81   F82   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF83  F82   F83   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRF84  F83   VREF  VSS sky130_fd_pr__res_high_po w=0.35 l=100

* ------------------------------------------------------------------------------
* CF
* ------------------------------------------------------------------------------
* Four MIM units of 29.5 by 29.5 um (7.0 pF at typical, 7.9 pF at the high
* corner), top plate on VREF and bottom plate on VSS. CF, the 2 pF load and
* RF's own capacitance stay below 11.5 pF at ss with the high corners, so the
* bypassed output settles with a time constant of at most 1.3 us.
XCF1   VREF  VSS   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCF2   VREF  VSS   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCF3   VREF  VSS   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCF4   VREF  VSS   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

.ends corvane_filter
