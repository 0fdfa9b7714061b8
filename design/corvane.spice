* ------------------------------------------------------------------------------
* corvane.spice -- Corvane reference macro, analog top level
* ------------------------------------------------------------------------------
* The leaves are supplied by the sign-off configuration, or included by the
* caller. corvane_body brings the OTA output (VGO) and the VG line out apart,
* so that the loop testbench can probe between them with every node intact.
* corvane ties the two together and is what every other testbench places.

.subckt corvane VDD VSS PD FILTER PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0 VREF
+ STARTED
XBODY  VDD VSS PD FILTER PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0 VREF STARTED
+      VG VG corvane_body
.ends corvane

.subckt corvane_body VDD VSS PD FILTER PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0
+ VREF STARTED VG VGO
XCORE  VDD VSS VG TAPA TAPB VRAW PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0
+      corvane_core
XOTA   VDD VSS TAPB TAPA VGO S1 PDH PB NB NS corvane_ota
XSTART VDD VSS VG TAPA TAPB S1 PB NB NS SLH SLB STARTED corvane_startup
XPD    VDD VSS PD PDH PDB SLH SLB VG S1 VRAW PB NB NS corvane_pd
XFILT  VDD VSS VRAW VREF FILTER SLB corvane_filter

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Straps of the drawn top cell, from the extracted top less the extracted
* leaves (macro_wiring bench). Of the 75 fF on VG, 20 fF is put on the OTA side
* as an estimate of its riser.
* PDB joins nothing outside the power-down stage and has no strap. VREF and
* FILTER run along the channel from their pins to the filter at the far edge.
CW_VG    VG     VSS 55f
CW_VGO   VGO    VSS 20f
CW_TAPA  TAPA   VSS 52f
CW_TAPB  TAPB   VSS 52f
CW_S1    S1     VSS 38f
CW_PB    PB     VSS 39f
CW_NB    NB     VSS 35f
CW_NS    NS     VSS 38f
CW_PDH   PDH    VSS 36f
CW_SLH   SLH    VSS 20f
CW_SLB   SLB    VSS 66f
CW_VRAW  VRAW   VSS 92f
CW_VREF  VREF   VSS 78f
CW_FILT  FILTER VSS 64f
.ends corvane_body
