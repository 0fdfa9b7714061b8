* ------------------------------------------------------------------------------
* offset_tied.spice -- amplifier with both inputs on one net
* ------------------------------------------------------------------------------

.subckt top VDD VSS OUT
XAMP VDD VSS TAPB TAPB OUT BIAS amp
.ends top
