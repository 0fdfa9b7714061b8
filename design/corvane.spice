* ------------------------------------------------------------------------------
* corvane.spice -- Corvane reference macro, analog top level
* ------------------------------------------------------------------------------
* The leaves are supplied by the sign-off configuration, or included by the
* caller. corvane_body brings the OTA output (VGO) and the VG line out apart,
* so that the loop testbench can probe between them with every node intact.
* corvane ties the two together and is what every other testbench places.

.subckt corvane VDD VSS PD PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0 VREF STARTED
XBODY  VDD VSS PD PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0 VREF STARTED VG VG
+      corvane_body
.ends corvane

.subckt corvane_body VDD VSS PD PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0 VREF
+ STARTED VG VGO
XCORE  VDD VSS VG TAPA TAPB VREF PTAT3 PTAT2 PTAT1 PTAT0 TRIM2 TRIM1 TRIM0
+      corvane_core
XOTA   VDD VSS TAPB TAPA VGO S1 PDH PB NB NS corvane_ota
XSTART VDD VSS VG TAPA TAPB S1 PB NB NS SLH SLB STARTED corvane_startup
XPD    VDD VSS PD PDH PDB SLH SLB VG S1 VREF PB NB NS corvane_pd

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Straps of the drawn top cell, from the extracted top less the extracted
* leaves (macro_wiring bench). Of the 79 fF on VG, 20 fF is put on the OTA side
* as an estimate of its riser.
* PDB joins nothing outside the power-down stage and has no strap.
CW_VG    VG    VSS 59f
CW_VGO   VGO   VSS 20f
CW_TAPA  TAPA  VSS 51f
CW_TAPB  TAPB  VSS 51f
CW_S1    S1    VSS 38f
CW_PB    PB    VSS 38f
CW_NB    NB    VSS 28f
CW_NS    NS    VSS 37f
CW_PDH   PDH   VSS 36f
CW_SLH   SLH   VSS 20f
CW_SLB   SLB   VSS 25f
CW_VREF  VREF  VSS 69f
.ends corvane_body
