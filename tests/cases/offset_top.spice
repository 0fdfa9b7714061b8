* ------------------------------------------------------------------------------
* offset_top.spice -- top level with an amplifier instance split over lines
* ------------------------------------------------------------------------------

.subckt top VDD VSS OUT
XCORE VDD VSS OUT TAPA TAPB core
XAMP  VDD VSS TAPB TAPA
+     OUT BIAS amp gain=2
CW_TAPB TAPB VSS 50f
.ends top
