* ------------------------------------------------------------------------------
* scale_amp.spice -- second stage of an amplifier, three sources
* ------------------------------------------------------------------------------

.subckt amp VDD VSS OUT PB
XM5 OUT S1 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
XM6 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=8 ad=23.2 as=23.2
+ pd=164.6 ps=164.6
XM7 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32
XM8 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=8u l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends amp
