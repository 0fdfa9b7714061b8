# Corvane

Corvane is a 0.5 V reference hard macro for a SKY130 power-management chip. It feeds the buck and LDO error amplifiers and the supervisors, and it is parked in power-down between bursts. The circuit is an all-MOS current-mode bandgap. Weak-inversion nfet_01v8 devices at 8:1 replace the junctions, three matched pfet_01v8 mirrors share one gate line (VG), and res_high_po unit resistors sum a PTAT and a CTAT current into the output string. A two-stage Miller OTA holds the split-string taps equal, and its pMOS output stage from VDD lets VG follow VDD above the loop crossover. The PTAT trim (4 bits) sets the slope and the output trim (3 bits) the value. A start-up block regulates the core until it hands over to the OTA and then raises STARTED once, a power-down stage parks the macro while PD is high or VDD is too low, and a 1 MHz SystemVerilog sequencer raises READY a pin-set number of cycles after STARTED.

The four analog leaves are drawn in Magic from the kit's device generators and joined in one top cell, corvane, of 379.5 by 325.8 um (123 661 um2), with its pins on third metal at the top edge and a LEF. Every bench simulates the four leaves extracted (capacitance only), with the straps between them as estimated loads sized from the extracted top cell. A real-number SystemVerilog model follows the transistors within 1 mV. Corvane 0.5 V reference macro, datasheet, in doc/, gives the pins, the operation, every figure over the corners, the trim tables, the shifted-threshold mode, the model, the sequencer's checks, the layout and what was not verified.

![Top cell](doc/corvane.png)

## 1. Block diagram and pins

The four analog leaves are joined in design/corvane.spice, and the sequencer is rtl/corvane_seq.sv.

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
| COUNT[3:0] | in | READY delay in cycles after the synchronised STARTED, at least 2 for VREF within 0.5% at READY, 8 by default |
| LOWNOISE | in | static mode select, high for the filtered output, taken through two flops |
| READY | out | VREF valid, low while PD is high or STARTED is low |
| FILTER | out | high 8 cycles after READY while LOWNOISE is high, cleared with READY |

## 2. Results

The table gives the main figures of the CI run of commit b90849f at the three corners (tt at 1.8 V and 27 C, ss at 1.62 V and -40 C, ff at 1.98 V and 125 C), with 2 pF on VREF. Extracted means the four leaves extracted, and the sign-off table labels every row so. The datasheet, section 4, gives the rest.

| Parameter | Result | Limit | Unit | Source |
|---|---|---|---|---|
| VREF before trim, tt | 0.4990 | 0.495 to 0.505 | V | extracted |
| VREF before trim, every corner | 0.4957 to 0.5089 | 0.45 to 0.55 | V | extracted |
| TC after trim, -40 to 125 C, box method, worst supply | 26.25 to 30.68 | at most 100 (stretch 50) | ppm/C | extracted |
| Line regulation, 1.62 to 1.98 V | 0.437 to 0.542 | at most 8 | mV | extracted |
| VREF mismatch sigma before trim, 30 seeds at each corner | 3.90 to 4.81 | at most 5 | mV | extracted |
| Supply current, tt, PTAT 0 to 15 | 34.10 to 36.14 | at most 40 | uA | extracted |
| Power-down current, 20 to 45 us after entry | at most 0.0087 | at most 0.5 | uA | extracted |
| Wake-up to VREF within 0.5% with READY high, COUNT 8 | 16.02 to 17.02 | at most 25 | us | extracted |
| Start-up from zero or residual charge, -40 and 125 C | 7.16 to 14.12 | at most 20 | us | extracted |
| Recovery from a dip to 1.0 V or a 3 us PD pulse | 5.10 to 13.14 | at most 20 | us | extracted |
| Rises of STARTED, every wake-up, start-up, creep and brown-out case | 1 | at most 1 | | extracted |
| Highest VREF, every wake-up and start-up case | at most 0.540 | at most 0.6 | V | extracted |
| Loop phase margin | 65.94 to 70.07 | at least 50 | deg | extracted |
| Least PSRR, 10 Hz to 10 MHz | 10.63 to 13.76 | at least 0 | dB | extracted |
| Output noise, 10 Hz to 100 kHz | 124.1 to 138.8 | at most 100 (stretch, missed) | uVrms | extracted |
| VREF change under shifted thresholds | 3.29 to 3.44 | at most 2 (missed) | % | extracted |
| TC under shifted thresholds | 25.85 to 31.21 | at most 100 | ppm/C | extracted |
| Model against the transistors, VREF across temperature | 0.696 to 0.866 | at most 2 | mV | model |
| Sequencer testbench and reset test, failed checks and unknown outputs | 0 and 0 | 0 | | RTL with the model |
| Sequencer worst setup and hold slack, stock flow | 199.46 and 0.203 | at least 0 | ns | routed sequencer |
| Wiring capacitance on TAPA or TAPB, leaves and straps | 0.232 | at most 0.5 | pF | extracted top cell |
| VREF of the extracted top cell after a wake-up | 0.4957 to 0.5089 (0.4990 at tt) | 0.45 to 0.55 (0.495 to 0.505 at tt) | V | extracted top cell |
| Core VREF where TAPA equals TAPB, core alone | 0.4970 to 0.5101 | 0.45 to 0.55 | V | extracted core |
| OTA open-loop DC gain into 13 pF | 98.3 to 100.5 | at least 60 | dB | extracted OTA |
| Start-up release level in sense current, block alone | 112.8 to 157.2 | 10 to 250 | nA | extracted start-up |
| VREF held in sleep against 1 uA, power-down stage alone | 1.97 to 2.66 | at most 20 | mV | extracted power-down stage |

## 3. Sign-off

`.ci/run` on a clean clone of commit 5edbbbb took 1212 s on this machine (8 cores), and 288 tests of the measurement, model-fit, long-run and co-simulation code passed. Every figure of that run equals the one of the CI run of commit b90849f that the tables give. It ended in SIGNOFF PASS on the five configurations of drawn cells: signoff/corvane_core.toml, corvane_ota.toml, corvane_startup.toml and corvane_pd.toml (DRC, LVS and each leaf's own rows, with the core's layout fault) and signoff/corvane_macro.toml (DRC, LVS and LEF of the top cell, its VREF and tap wiring rows, and the planted fault of a missing strap). It ended in SIGNOFF OPEN on signoff/corvane.toml (every row of the specification, the model, the sequencer's testbench, reset test and flow, and the four planted faults), because two rows stand in signoff/pending after three recorded attempts each (Corvane design notes, sections 3 and 6):

* the output noise stretch row, 124 to 139 uVrms against 100 uVrms, which gates nothing;
* the shifted-threshold row, VREF moved by 3.29 to 3.44% against 2%, because the CTAT term is the VGS of MN1 and moves with the nMOS threshold.

The specification check of signoff/corvane.toml took 915 s and its planted faults 178 s. The longest single simulation runs were the trim search at ss (315 s from its first file to its last, with eight workers busy), at tt (296 s) and at ff (271 s), and the shifted bench at ss (245 s), against the 30 minutes that a run may take. The trim search at ss is above the aim of 300 s for the longest run, and within a quarter of that time-out.

## 4. Files

| Path | Contents |
|---|---|
| design/ | the four leaves and the top level, hand-written SPICE |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the macro |
| flow/ | the stock OpenROAD flow's settings and constraints for the sequencer, and the script that runs it and times the routed block |
| layout/ | the Magic scripts that draw the four leaves from the kit's device generators and the top cell from the leaves, and the picture script |
| benches/ | ngspice testbenches of the macro (one deck a start-up case under benches/startup), their Tcl post scripts, the trim search, the shifted-threshold bench, the model fit and the sequencer benches' runner, and the benches of each drawn leaf and of the top cell (its VREF and the extracted capacitance of its straps) |
| tcl/measure.tcl | measurement procedures (box TC, line, code choice, averages, Tian's loop gain, phase margin, dB magnitude, settling, STARTED rises, curve bend, extracted net capacitance) |
| tcl/points.tcl, tcl/model_fit.tcl | settled operating points of the whole macro from a wake-up, and the fit of the model's parameters |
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
| `make plots SPEC=... RUN=...` | draws the datasheet's plots and writes its characteristics table from the spec folder of one sign-off run (build/signoff/corvane/spec after `make test`), naming the run |
| `make mismatch300` | wakes 300 mismatch samples from power-down at tt and ss, outside CI |
| `make mismatch_sources` | 300 samples at tt and ss of each mismatch source alone, on the schematic, outside CI |
| `make startup_offsets` | start-up with the OTA offset forced to plus and minus 3 sigma, at PTAT 0 and 15, ss at -40 C and ff at 125 C, outside CI |
| `make crossings` | wake-up, loop and power-down at the crossing corners of runs/long.toml, outside CI |
| `make trimlines` | line regulation at PTAT 0 and 15 and output codes 0 and 7, ss at -40 C and ff at 125 C, outside CI |
| `make slowslew`, `make fastslew` | wake-up at ss with the OTA second-stage current scaled by 0.75 and 1.25, outside CI |
| `make count` | VREF against its final value at READY for COUNT 0 to 8, ss and ff, outside CI |
| `make linearity` | fits the model at each corner and writes VREF at all 128 trim codes across temperature into doc/linearity.rst, outside CI |
| `bash .ci/run` | installs the Debian packages, checks the machine's tools and runs `make test` with an empty HOME |

The long runs write their logs and a summary under build/runs, and edit copies of the project under build/cases alone. They name devices inside the OTA through the Makefile variables OTA_INPUT and SECOND_STAGE alone.
