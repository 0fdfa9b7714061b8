* a schematic cell with no capacitor, written for the net_capacitance tests
.subckt cell_a VDD VSS TAPA
X1 TAPA TAPA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
