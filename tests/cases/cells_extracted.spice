* The cells of bench loop
* corvane_core, extracted by Magic
.subckt corvane_core VDD VSS VG
.subckt inner a b
.ends
C0 VDD VSS 1f
.ends
* corvane_pd
.subckt corvane_pd VDD VSS PD
.ends
