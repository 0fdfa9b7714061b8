* ------------------------------------------------------------------------------
* logic_driver.spice -- buffer that drives logic pins from a source
* ------------------------------------------------------------------------------

.subckt logic_driver IN OUT VDIG VSS

* First stage
xn1 mid IN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid IN  VDIG VDIG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Output stage
xn2 OUT mid VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 OUT mid VDIG VDIG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends logic_driver
