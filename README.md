# Corvane

Corvane is a 0.5 V reference hard macro for a SKY130 power-management chip. It feeds the buck and LDO error amplifiers and the supervisors, and it is parked in power-down between bursts. The circuit is an all-MOS current-mode bandgap. Weak-inversion nfet_01v8 devices at 8:1 replace the junctions, three matched pfet_01v8 mirrors share one gate line (VG), and res_high_po unit resistors sum a PTAT and a CTAT current into the output string. A two-stage Miller OTA holds the split-string taps equal. Its pMOS input pair feeds a folded-cascode first stage, and its output stage is a pMOS device from VDD, so that VG follows VDD above the loop crossover and VREF rejects supply ripple. The PTAT trim (4 bits) sets the slope, the output trim (3 bits) sets the value, and a 1 MHz SystemVerilog sequencer raises READY a pin-set number of cycles after the start-up detector releases.

The core and the OTA are drawn in Magic from the kit's device generators, and every bench simulates them extracted (capacitance only). The start-up block and the power-down stage are schematic, and the wires between blocks carry estimated loads. A real-number SystemVerilog model follows the transistors within 2 mV, and the sequencer has its own testbench, reset test and stock OpenROAD flow.

The datasheet, doc/datasheet.rst, gives the pins, the operation, the electrical characteristics over the three corners, the trim tables, the model, the sequencer's checks, the layout and what was not verified, with every figure taken from the CI run that it names.

## 1. Sign-off

`.ci/run` on a clean clone of commit 052f629 ended in SIGNOFF PASS on each of the three configurations: signoff/corvane.toml (every row of the specification, with the core and the OTA extracted, the model, the sequencer's testbench, reset test and flow, and the four planted faults), signoff/corvane_core.toml and signoff/corvane_ota.toml (DRC, LVS, their own rows and the layout fault). The output noise stretch row, which gates nothing, is missed at 124 to 139 uVrms against 100 uVrms after three recorded attempts, and it stays in signoff/pending. The datasheet gives the figures of that run.

## 2. Files

| Path | Contents |
|---|---|
| design/ | the four leaves and the top level, hand-written SPICE |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the macro |
| flow/ | the stock OpenROAD flow's settings and constraints for the sequencer, and the script that runs it and times the routed block |
| layout/ | the Magic scripts that draw the core and the OTA from the kit's device generators, and the picture script |
| benches/ | ngspice testbenches, their Tcl post scripts, the trim search, the model fit and the sequencer benches' runner |
| tcl/measure.tcl | measurement procedures (box TC, line, code choice, averages, Tian's loop gain, phase margin, dB magnitude, settling, extracted net capacitance) |
| tcl/points.tcl, tcl/model_fit.tcl | operating points of the whole macro, and the fit of the model's parameters |
| tcl/layout_rows.tcl | row, track and terminal procedures shared by the layout scripts |
| tcl/cases.tcl | tree copies, netlist edits and signoff output readers for the long runs |
| runs/ | the long runs outside CI and their configuration of crossing corners |
| tests/ | the sequencer testbench and reset test, tests of the measurement, model-fit and long-run code and of the co-simulation, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots and generated tables, design review, design notes, the results of the long runs and the model's trim linearity |

## 3. Tools and use

The project needs `signoff`, the project's sign-off command, with ngspice 45 (with d_cosim and ivlng), Icarus Verilog, tclsh 8.6, Magic and the sky130A kit under PDK_ROOT. The seqflow bench also needs OpenROAD, Yosys, KLayout, GNU time and the stock OpenROAD flow under FLOW_HOME. `make pictures` also needs the klayout module of $PYTHON_EXE, and `make plots` needs gnuplot with its pngcairo terminal (Debian's gnuplot-nox). Only the last line SIGNOFF PASS of `signoff run` is a sign-off. This revision ends in SIGNOFF PASS on every configuration.

| Command | What it does |
|---|---|
| `make` | builds the sequencer and runs the whole macro waking at typical, printing VREF, the STARTED time and the wake-up time |
| `make test` | runs the measurement and co-simulation tests, then `signoff run` on each configuration in signoff/ |
| `make flow` | takes the sequencer through the stock OpenROAD flow into build/flow, printing the routing violations and the worst setup and hold slack over the slow and fast corners |
| `make layout` | runs each script in layout/ through Magic into build/layout (GDS, .mag and the core's centroid offsets) |
| `make pictures` | renders each drawn cell to doc/CELL.png through KLayout's Python module |
| `make plots SPEC=... RUN=...` | draws the datasheet's plots and writes its characteristics table from the spec folder of one sign-off run (build/signoff/corvane/spec after `make test`), naming the run |
| `make mismatch300` | wakes 300 mismatch samples from power-down at tt and ss, outside CI |
| `make mismatch_sources` | 300 samples at tt and ss of each mismatch source alone (the OTA, the mirrors, the pair, each resistor string with its switches, the start-up and the power-down stage), on the schematic, outside CI |
| `make startup_offsets` | start-up with the OTA offset forced to plus and minus 3 sigma, at PTAT 0 and 15, ss at -40 C and ff at 125 C, outside CI |
| `make crossings` | wake-up, loop and power-down at the crossing corners of runs/long.toml, outside CI |
| `make trimlines` | line regulation at PTAT 0 and 15 and output codes 0 and 7, ss at -40 C and ff at 125 C, outside CI |
| `make slowslew`, `make fastslew` | wake-up at ss with the OTA second-stage current scaled by 0.75 and 1.25, outside CI |
| `make count` | VREF against its final value at READY for COUNT 0 to 8, ss and ff, outside CI |
| `make linearity` | fits the model at each corner and writes VREF at all 128 trim codes across temperature into doc/linearity.rst, outside CI |
| `bash .ci/run` | installs the Debian packages, checks the machine's tools and runs `make test` with an empty HOME |

The long runs write their logs and a summary under build/runs, and edit copies of the project under build/cases alone. They name devices inside the OTA through the Makefile variables OTA_INPUT and SECOND_STAGE alone.

`.ci/run` took 1572 s on this machine (8 cores) for commit 052f629, of which the specification check of signoff/corvane.toml took 1287 s and its planted faults 225 s. Its six start-up runs are the longest, at 12 to 15 minutes each (from the time stamps of their decks and waveform files) against the 20 minutes that the configuration allows a run.
