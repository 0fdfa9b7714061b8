* two extracted cells, written for the net_capacitance tests
.subckt cell_a VDD VSS TAPA TAPB
X1 TAPA TAPA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
C1 TAPA VSS 1e-14
C2 TAPA TAPB 2.5e-15
Cw3 VSS TAPB 3e-15
.ends
.subckt cell_b VDD VSS OUT
C1 OUT VSS 4e-14
.ends
