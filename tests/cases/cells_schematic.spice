* The cells of bench loop
* corvane_core
.subckt corvane_core VDD VSS VG
.ends
* corvane_pd
.subckt corvane_pd VDD VSS PD
.ends
