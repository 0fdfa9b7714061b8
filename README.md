# Corvane

Corvane is a 0.5 V reference hard macro for a SKY130 power-management chip. It feeds the buck and LDO error amplifiers and the supervisors, and it is parked in power-down between bursts. The circuit is an all-MOS current-mode bandgap. Weak-inversion nfet_01v8 devices at 8:1 replace the junctions, three matched pfet_01v8 mirrors share one gate line (VG), and res_high_po unit resistors sum a PTAT and a CTAT current into the output string. A two-stage Miller OTA holds the split-string taps equal, and its pMOS output stage from VDD lets VG follow VDD above the loop crossover. The PTAT trim (4 bits) sets the slope and the output trim (3 bits) the value. A start-up block regulates the core until it hands over to the OTA and then raises STARTED once, a power-down stage parks the macro while PD is high or VDD is too low, and a 1 MHz SystemVerilog sequencer raises READY a pin-set number of cycles after STARTED. The core's tap (VRAW) reaches the pin VREF through an RC filter of 8.4 Mohm and 7 pF with an nMOS bypass. Every wake-up passes through the bypass, and with the sequencer's static mode input LOWNOISE high the sequencer raises FILTER 8 cycles after READY, which opens the bypass and leaves VREF filtered.

The five analog leaves are drawn in Magic from the kit's device generators and joined in one top cell, corvane, of 463.2 by 328.2 um (152 044 um2), with its pins on third metal at the top edge and a LEF. Every bench simulates the five leaves extracted (capacitance only), with the straps between them as estimated loads sized from the extracted top cell. A real-number SystemVerilog model follows the transistors within 1 mV. Corvane 0.5 V reference macro, datasheet, in doc/, gives the pins, the operation, every figure over the corners, the trim tables, the shifted-threshold mode, the model, the sequencer's checks, the layout and what was not verified.

![Top cell](doc/corvane.png)

## 1. Block diagram and pins

The five analog leaves are joined in design/corvane.spice, and the sequencer is rtl/corvane_seq.sv.

```text
                VDD
       +---------+---------+-------------------+
       |         |         |                   |
     [MP1]     [MP2]     [MP3]  <--- VG ---+---[corvane_startup]--> STARTED --+
       |         |         |               |     senses the mirror current,  |
      VA        VB        R2 string        |     holds the core near 3/4 of  |
   MN1 || R1A  R0+MN2||R1B  |  tap select  |     it, hands over to the OTA   v
       |         |          +--> VRAW --[corvane_filter]--> VREF   [corvane_seq] --> READY
     TAPA      TAPB                        |  RF 8.4 Mohm, CF 7 pF,     CLK, COUNT[3:0]
       |         |                         |  bypassed unless FILTER    LOWNOISE --> FILTER
       +--> [corvane_ota] --- VGO ---------+  is high and it is awake
            folded cascode, pMOS output from VDD
                 ^
     PD --> [corvane_pd]: VG to VDD, VRAW to VSS, bias lines clamped,
            undervoltage lockout below about one mirror VSG
```

The pins of the analog macro (subcircuit corvane) and of the sequencer are listed below. Logic pins swing between VSS and the logic supply, which equals VDD.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | in | power-down, high is off, asynchronous |
| FILTER | in | output filter in when high with the macro awake, driven by the sequencer's FILTER |
| PTAT[3:0] | in | PTAT trim code, static while PD is low, 8 out of reset |
| TRIM[2:0] | in | output trim code, static while PD is low, 4 out of reset |
| VREF | out | 0.5 V for gates, at most 2 pF and no DC load, 0 V in power-down |
| STARTED | out | rises once when the start-up hands the core to the OTA, low in power-down |
| CLK | in | 1 MHz sequencer clock |
| COUNT[3:0] | in | READY delay in cycles after the synchronised STARTED, at least 5 for VREF within 0.5% at READY, 8 by default |
| LOWNOISE | in | static mode select, high for the filtered output, taken through two flops, raised only once VDD is in range, falls only while PD is high |
| READY | out | VREF valid, low while PD is high or STARTED is low |
| FILTER | out | high 8 cycles after READY while LOWNOISE is high, cleared with READY |

## 2. Results

The table gives the main figures of the CI run of commit 1860744 at the three corners (tt at 1.8 V and 27 C, ss at 1.62 V and -40 C, ff at 1.98 V and 125 C), with 2 pF on VREF. Extracted means the five leaves extracted, and the sign-off table labels every row so. Filtered means LOWNOISE high with FILTER up, wide-band LOWNOISE low. The datasheet, section 4, gives the rest.

| Parameter | Result | Limit | Unit | Source |
|---|---|---|---|---|
| VREF before trim, tt | 0.4989 | 0.495 to 0.505 | V | extracted |
| VREF before trim, every corner | 0.4956 to 0.5088 | 0.45 to 0.55 | V | extracted |
| TC after trim, -40 to 125 C, box method, worst supply | 26.20 to 30.68 | at most 100 (stretch 50) | ppm/C | extracted |
| TC after trim, 5 C sweep at the corner supply | 26.23 to 30.43 | at most 100 | ppm/C | extracted |
| Line regulation, 1.62 to 1.98 V | 0.437 to 0.541 | at most 8 | mV | extracted |
| VREF mismatch sigma before trim, 30 seeds at each corner | 3.76 to 4.66 | at most 5 | mV | extracted |
| Supply current, tt, PTAT 0 to 15 | 34.10 to 36.14 | at most 40 | uA | extracted |
| Power-down current, 20 to 45 us after entry | at most 0.0088 | at most 0.5 | uA | extracted |
| Wake-up to VREF within 0.5% with READY high, COUNT 8, filtered and wide-band | 16.02 to 17.02 | at most 25 | us | extracted |
| Start-up from zero or residual charge, -40 and 125 C | 8.50 to 17.40 | at most 20 | us | extracted |
| Recovery from a dip to 1.0 V or a 3 us PD pulse | 6.48 to 16.42 | at most 20 | us | extracted |
| Rises of STARTED, every wake-up, start-up, creep and brown-out case | 1 | at most 1 | | extracted |
| Highest VREF, every wake-up and start-up case | at most 0.540 | at most 0.6 | V | extracted |
| Loop phase margin | 65.78 to 69.96 | at least 50 | deg | extracted |
| Least PSRR, 10 Hz to 10 MHz, both modes | 17.04 to 18.20 | at least 0 | dB | extracted |
| Least PSRR, 100 kHz to 10 MHz, filtered | 51.52 to 53.10 | at least 40 | dB | extracted |
| Output noise, 10 Hz to 100 kHz, filtered | 38.73 to 47.72 | at most 60 (specification stretch 100) | uVrms | extracted |
| Output noise, 10 Hz to 100 kHz, wide-band | 113.6 to 132.9 | at most 100 (stretch, missed) | uVrms | extracted |
| VREF minus VRAW, DC, filtered | at most 0.060 | at most 0.25 | mV | extracted |
| VREF minus VRAW when FILTER rises | at most 0.081 | at most 0.5 | mV | extracted |
| VREF step when the bypass opens or closes (leaves with estimated straps; the closing step fails the 0.5 mV row on the drawn macro) | 0.179 to 0.287 | at most 0.5 | mV | extracted |
| VREF change under shifted thresholds | 3.29 to 3.44 | at most 2 (missed) | % | extracted |
| TC under shifted thresholds | 25.86 to 31.21 | at most 100 | ppm/C | extracted |
| Model against the transistors, VREF across temperature | 0.696 to 0.736 | at most 2 | mV | model |
| Model's start-up and discharge defaults against the model bench's fit at tt (signoff sim of the model bench at tt on commit 66dc84d) | 0.02 | at most 10 | % | model |
| Sequencer testbench and reset test, failed checks and unknown outputs | 0 and 0 | 0 | | RTL with the model |
| Sequencer worst setup and hold slack, stock flow | 199.35 and 0.202 | at least 0 | ns | routed sequencer |
| Wiring capacitance on TAPA or TAPB, leaves and straps | 0.233 | at most 0.5 | pF | extracted top cell |
| VREF of the extracted top cell after a wake-up | 0.4957 to 0.5089 (0.4990 at tt) | 0.45 to 0.55 (0.495 to 0.505 at tt) | V | extracted top cell |
| Filter time constant RF (CF + 2 pF), filter alone | 68.44 to 93.76 | at least 64 | us | extracted filter |
| Core VREF where TAPA equals TAPB, core alone | 0.4970 to 0.5101 | 0.45 to 0.55 | V | extracted core |
| OTA open-loop DC gain into 13 pF | 98.3 to 100.5 | at least 60 | dB | extracted OTA |
| Start-up release level in sense current, block alone | 112.8 to 157.2 | 10 to 250 | nA | extracted start-up |
| VRAW held in sleep against 1 uA, power-down stage alone | 1.97 to 2.66 | at most 20 | mV | extracted power-down stage |

## 3. Sign-off

`.ci/run` on a clean clone of commit e981a7f took 1448 s on this machine (8 cores), and 322 tests of the measurement, model-fit, long-run, wall-time and co-simulation code passed. Its characteristics table, generated apart and compared row by row with the one of the CI run of commit 1860744 that the tables give, holds the same figures on every row that both runs have; the creep case with LOWNOISE high has since left CI, and the row model_defaults is new. It ended in SIGNOFF PASS on the six configurations of drawn cells: signoff/corvane_core.toml, corvane_ota.toml, corvane_startup.toml, corvane_pd.toml and corvane_filter.toml (DRC, LVS and each leaf's own rows, with the core's layout fault) and signoff/corvane_macro.toml (DRC, LVS and LEF of the top cell, its VREF and tap wiring rows, and the planted fault of a missing strap). It ended in SIGNOFF OPEN on signoff/corvane.toml (every row of the specification and the project, the model, the sequencer's testbench, reset test and flow, and the five planted faults), because the shifted-threshold row stands in signoff/pending after three recorded attempts (Corvane design notes, section 6): VREF moves by 3.29 to 3.44% against 2%, because the CTAT term is the VGS of MN1 and moves with the nMOS threshold.

signoff/pending also lists the closing step of the bypass on the drawn top cell (filter_step_drawn, no bench yet; datasheet, section 3.4) and the creep case with LOWNOISE high (`make creep_filtered`, outside CI), whose first recorded attempt found VREF 0.6% low when a supply creeping at 3 mV/us reached 1.62 V at ss (Corvane design notes, section 8). The specification's output noise stretch row is now met by the filtered output (38.7 to 47.7 uVrms), and the wide-band output misses the project's stretch row at 113.6 to 132.9 uVrms.

The specification check of signoff/corvane.toml took 1029 s and its planted faults 307 s. The table gives each bench's number of runs, the span from its first file to its last, and its longest run, with CI's eight workers busy (doc/run_times.rst, generated from the run). The longest run was the shifted bench at ss, 278 s, against the 300 s aim and the 30 minutes that a run may take.

| Bench | Runs | Span (s) | Longest run (s) |
|---|---|---|---|
| shifted | 6 | 290 | 278 (ss, shift_sign 1) |
| trimsweep | 3 | 251 | 241 (tt) |
| creep | 6 | 401 | 218 (ss, -40 C) |
| trim | 3 | 215 | 215 (ss) |
| modes | 3 | 157 | 151 (ss) |
| brownout | 6 | 172 | 142 (tt, 125 C) |
| model | 3 | 188 | 115 (ff) |
| startup | 6 | 112 | 107 (ff, 125 C) |
| seqflow | 1 | 75 | 75 |
| noise | 3 | 60 | 51 (ss) |
| wakeup | 18 | 793 | 42 (ff, LOWNOISE low, PTAT 8) |
| powerdown | 9 | 63 | 37 (ff, PTAT 0) |
| psrr | 9 | 163 | 31 (ss, PTAT 15) |
| supply | 3 | 32 | 14 (tt, PTAT 8) |
| loop | 9 | 35 | 12 (ff, PTAT 15) |
| mismatch | 90 | 97 | 8 (ff, sample 7) |
| seqbench, seqreset, wiring | 1, 1, 3 | 10 or less | 10 |

## 4. Files

| Path | Contents |
|---|---|
| design/ | the five leaves and the top level, hand-written SPICE |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the macro |
| flow/ | the stock OpenROAD flow's settings and constraints for the sequencer, and the script that runs it and times the routed block |
| layout/ | the Magic scripts that draw the five leaves from the kit's device generators and the top cell from the leaves, and the picture script |
| benches/ | ngspice testbenches of the macro (one deck a start-up case under benches/startup), their Tcl post scripts, the trim search, the shifted-threshold bench, the model fit and the sequencer benches' runner, and the benches of each drawn leaf and of the top cell (its VREF and the extracted capacitance of its straps) |
| tcl/measure.tcl | measurement procedures (box TC, line, code choice, averages, Tian's loop gain, phase margin, dB magnitude, settling, STARTED rises, edge starts, curve bend, extracted net capacitance) |
| tcl/points.tcl, tcl/model_fit.tcl | settled operating points of the whole macro from a wake-up, the check of the operating points of both filter modes, and the fit of the model's parameters |
| tcl/shift.tcl | the threshold probe and the kit's shift parameters |
| tcl/ngspice.tcl | deck assembly and ngspice runs for the command benches |
| tcl/layout_rows.tcl | row placement, track, drawing and labelling procedures shared by the leaf scripts |
| tcl/cases.tcl | tree copies, netlist edits and signoff output readers for the long runs |
| runs/ | the long runs outside CI and their configuration of crossing corners |
| tests/ | the sequencer testbench and reset test, tests of the measurement, model-fit and long-run code and of the co-simulation, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations (the macro's rows, one for each drawn leaf and one for the top cell), the locked limits and the pending list |
| doc/ | the datasheet with its plots, layout pictures and generated tables, design review, design notes with the records of the shifted-threshold attempts, the results of the long runs and the model's trim linearity |

## 5. Tools and use

The project needs `signoff`, the project's sign-off command, with ngspice 45 (with d_cosim and ivlng), Icarus Verilog, tclsh 8.6, Magic and the sky130A kit under PDK_ROOT. The seqflow bench also needs OpenROAD, Yosys, KLayout, GNU time and the stock OpenROAD flow under FLOW_HOME. `make pictures` also needs the klayout module of $PYTHON_EXE, and `make plots` needs gnuplot with its pngcairo terminal (Debian's gnuplot-nox). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is a sign-off.

| Command | What it does |
|---|---|
| `make` | builds the sequencer and the layouts and runs the whole macro waking at typical, printing VREF, the STARTED time and the wake-up time |
| `make test` | runs the measurement and co-simulation tests, then `signoff run` on each configuration in signoff/ |
| `make flow` | takes the sequencer through the stock OpenROAD flow into build/flow, printing the routing violations and the worst setup and hold slack over the slow and fast corners |
| `make layout` | runs each script in layout/ through Magic into build/layout (GDS and .mag of each cell, the core's centroid offsets and the top cell's LEF), and writes the top level less its wire loads for the top cell's LVS |
| `make pictures` | renders each drawn cell to doc/CELL.png through KLayout's Python module |
| `make plots SPEC=... RUN=...` | draws the datasheet's plots and writes its characteristics table and the table of bench wall times (doc/run_times.rst) from the spec folder of one sign-off run (build/signoff/corvane/spec after `make test`), naming the run |
| `make mismatch300` | wakes 300 mismatch samples from power-down at tt and ss, outside CI |
| `make mismatch_sources` | 300 samples at tt and ss of each mismatch source alone, on the schematic, outside CI |
| `make startup_offsets` | start-up with the OTA offset forced to plus and minus 3 sigma, at PTAT 0 and 15, ss at -40 C and ff at 125 C, outside CI |
| `make crossings` | wake-up, loop and power-down at the crossing corners of runs/long.toml, outside CI |
| `make trimlines` | line regulation at PTAT 0 and 15 and output codes 0 and 7, ss at -40 C and ff at 125 C, outside CI |
| `make slowslew`, `make fastslew` | wake-up at ss with the OTA second-stage current scaled by 0.75 and 1.25, outside CI |
| `make count` | VREF against its final value at READY for COUNT 0 to 15 with LOWNOISE low and high, ss and ff, outside CI |
| `make creep_filtered` | the creep case with LOWNOISE high at every corner, a listed miss at ss, outside CI |
| `make linearity` | fits the model at each corner and writes VREF at all 128 trim codes across temperature into doc/linearity.rst, outside CI |
| `bash .ci/run` | installs the Debian packages, checks the machine's tools and runs `make test` with an empty HOME |

The long runs write their logs and a summary under build/runs, and edit copies of the project under build/cases alone. They name devices inside the OTA through the Makefile variables OTA_INPUT and SECOND_STAGE alone.
