* a capacitor with a garbled value, written for the net_capacitance tests
.subckt cell_a VDD VSS TAPA
C1 TAPA VSS 1e-1x
.ends
