# Corvane

Corvane is a 0.5 V reference hard macro for a SKY130 power-management chip. It feeds the buck and LDO error amplifiers and the supervisors, and it is parked in power-down between bursts. The circuit is an all-MOS current-mode bandgap. Weak-inversion nfet_01v8 devices at 8:1 replace the junctions, three matched pfet_01v8 mirrors share one gate line (VG), and res_high_po unit resistors sum a PTAT and a CTAT current into the output string. A two-stage Miller OTA holds the split-string taps equal. Its pMOS input pair feeds a folded-cascode first stage, and its output stage is a pMOS device from VDD, so that VG follows VDD above the loop crossover and VREF rejects supply ripple. The PTAT trim (4 bits) sets the slope, the output trim (3 bits) sets the value, and a 1 MHz SystemVerilog sequencer raises READY a pin-set number of cycles after the start-up detector releases.

The core and the OTA are drawn in Magic from the kit's device generators, and every bench simulates them extracted (capacitance only). The start-up block and the power-down stage are schematic, and the wires between blocks carry estimated loads. The datasheet, the real-number model and the sequencer's own checks are not built yet.

## 1. Block diagram

The macro is built from four analog leaves and the sequencer.

```
                VDD
       +---------+---------+-------------------+
       |         |         |                   |
     [MP1]     [MP2]     [MP3]  <--- VG ---+---[corvane_startup]--> STARTED --+
       |         |         |               |     (sense, release, until    |
      VA        VB        R2 string        |      release: injection into  |
   MN1 || R1A  R0+MN2||R1B  |  tap select  |      TAPA, boost into S1, VG  |
       |         |          +--> VREF      |      sink, sink-line kick)    v
     TAPA      TAPB                        |                      [corvane_seq] --> READY
       |         |                         |                       CLK, COUNT[3:0]
       +--> [corvane_ota] --- OUT ---------+
            folded cascode, pMOS output from VDD
                 ^
     PD --> [corvane_pd]: VG pull-up, S1 held at VDD, VREF pull-down, bias and injection cuts
```

## 2. Ports

The analog top level is the subcircuit corvane in design/corvane.spice, and the sequencer is rtl/corvane_seq.sv. Logic pins swing between VSS and the logic supply, which equals VDD.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | in | power-down, high is off, asynchronous. It must be held high by a power-on reset that uses neither VREF nor READY, and released only once VDD is at least 1.62 V. |
| PTAT[3:0] | in | PTAT trim code, static while PD is low, 8 out of reset |
| TRIM[2:0] | in | output trim code, static while PD is low, 4 out of reset |
| VREF | out | 0.5 V for gates, at most 2 pF and no DC load, 0 V in power-down |
| STARTED | out | start-up detector released, low in power-down and below the lower threshold |
| CLK | in | 1 MHz sequencer clock |
| COUNT[3:0] | in | READY delay in clock cycles after the synchronised STARTED |
| READY | out | VREF valid, low while PD is high or STARTED is low |

READY rises on the third plus COUNT rising clock edge after STARTED rises. COUNT = 0 is legal, but VREF may then still be settling when READY rises. On the circuit of commit 98e71cf, with the core and the OTA extracted, the least COUNT that kept VREF within 0.5% of its final value from READY on was 3 at ss and -40 C and 1 at ff and 125 C (`make count`, Corvane long runs, section 8). The typical corner was not run.

## 3. Results

The figures below come from `signoff run signoff/corvane.toml` as run by `.ci/run` on a clean clone of commit 98e71cf on 2026-12-23, with the core and the OTA extracted and the start-up block and power-down stage as schematic. The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistance and capacitance, and ff at 1.98 V and 125 C with low. Rows held at the best trim code run the trim search. Rows that follow the bias current run at PTAT codes 0, 8 and 15 and keep the worst. signoff's own row lines say "on the schematic" for every row of this configuration, because two of its four cells are schematic.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| TC after trim, box method | at most 100 ppm/C | 36.3 ppm/C | ss | met |
| Line regulation, 1.62 to 1.98 V | at most 8 mV | 0.54 mV | ss | met |
| VREF mismatch sigma before trim | at most 5 mV | 4.34 mV | tt, 30 seeds | met |
| Wake-up, COUNT = 8, 2 pF | at most 25 us | 14.0 us | tt and ff | met |
| Supply current | at most 40 uA | 35.8 uA | tt, PTAT 15 | met |
| Power-down current | at most 0.5 uA | 0.24 uA | ff, PTAT 0, entered from running | met |
| OTA loop phase margin | at least 50 deg | 66.1 deg | ss, PTAT 0 | met |
| VREF before trim, typical | 0.495 to 0.505 V | 0.4990 V | tt | met |
| VREF before trim, every corner | 0.45 to 0.55 V | 0.5089 V | ss | met |
| Start-up, hot and cold | at most 20 us | 12.7 us | ss, -40 C, fast ramp | met |
| Supply rejection, least from 10 Hz to 10 MHz (project row) | at least 0 dB | 10.5 dB | ss, PTAT 15 | met |
| Wiring capacitance on TAPA or TAPB, extracted (project row) | at most 0.5 pF | 0.149 pF | TAPB | met |
| TC, stretch | at most 50 ppm/C | 36.3 ppm/C | ss | met |
| Output noise, 10 Hz to 100 kHz, stretch | at most 100 uVrms | 139 uVrms | ff | missed |

The noise row reads 130 uVrms at tt and 124 uVrms at ss, and its three recorded attempts are in the design notes. It is listed in signoff/pending. The same run notes that the operating points of the loop, PSRR and power-down benches converged only through ngspice's transient fallback. The margins and rejection it gives agree within a few degrees and dB with `signoff sim` runs of the same benches made during the design. The wiring bench read 0.145 pF on TAPA, 0.149 pF on TAPB and 0.200 pF on the VG line, core and OTA together.

The trim search of the same run chose these codes.

| Corner | PTAT code | Output code | VREF at 20 C |
|---|---|---|---|
| tt | 9 | 4 | 0.5032 V |
| ss | 10 | 3 | 0.5045 V |
| ff | 8 | 5 | 0.5027 V |

The PSRR bench of the same run prints the rejection at VREF with the 2 pF load, at PTAT 8. The crossover is that of the loop gain taken in the same deck.

| Corner | 1 kHz | 100 kHz | 1 MHz | At the crossover | Least, 10 Hz to 10 MHz | Crossover |
|---|---|---|---|---|---|---|
| tt | 56.8 dB | 17.9 dB | 23.6 dB | 14.5 dB | 12.3 dB | 161 kHz |
| ss | 46.3 dB | 16.3 dB | 21.8 dB | 12.7 dB | 10.6 dB | 163 kHz |
| ff | 58.5 dB | 19.0 dB | 24.3 dB | 15.6 dB | 13.3 dB | 158 kHz |

The wake-up bench of the same run prints, from PD falling, the STARTED time (1.24 us at ff, 1.51 us at tt, 1.79 us at ss), VREF at the STARTED edge over its final value (0.51 to 0.60 at ff, 0.59 to 0.67 at tt, 0.62 to 0.68 at ss over PTAT 0, 8 and 15), the VREF peak (at most 0.541 V) and the OTA tail margin (0.19 V at ss, -40 C and PTAT 15). VREF settles 6.4 to 7.8 us after PD. READY rises 13 to 14 us after PD, one or two clock cycles later than the first STARTED edge and the count give, because STARTED falls once more. In a copy of the wake-up deck at tt and PTAT 8 with every block as schematic, STARTED rose at 1.46 us after PD, fell 1.2 us later for 0.14 us while VREF sagged after the release, and rose again, so the count started over. READY always follows the last rise of STARTED.

In the start-up bench of the same run READY never rose while VDD was in range and VREF was outside 0.5% of its final value, in any case at any corner. The VREF peak stays below 0.75 V except in two cases. After the 3 us PD pulse at -40 C it reaches 1.08 V at ff, 0.97 V at tt and 0.82 V at ss, and after the dip to 1.0 V at 125 C it reaches 0.84 V at ff and 0.81 V at tt. In both cases STARTED falls or PD is high, so READY is low while the peak lasts. The design notes give what is known of the cause.

The drawn blocks each pass their own configuration of kind analog in the same CI run (zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, and their block rows).

| Block | Size | Area | Block rows |
|---|---|---|---|
| corvane_core | 223.3 by 191.7 um | 42 808 um2 | VREF of the core alone where TAPA equals TAPB (limit 0.45 to 0.55 V), 0.497 to 0.510 V. Centroid offsets of MN1 against MN2 and between the mirror branches (limit 0.5 um), 0 um as placed |
| corvane_ota | 152.1 by 280.6 um | 42 664 um2 | open-loop DC gain into 13 pF (limit at least 60 dB), 98.3 to 100.5 dB |

The pictures doc/corvane_core.png and doc/corvane_ota.png were generated by layout/picture.py from the GDS that `make layout` writes.

Every item not yet built is listed with its reason in signoff/pending, which CI prints.

## 4. Files

| Path | Contents |
|---|---|
| design/ | the four leaves and the top level, hand-written SPICE |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the stock OpenROAD flow's settings and constraints for the sequencer, and the script that runs it and times the routed block |
| layout/ | the Magic scripts that draw the core and the OTA from the kit's device generators, and the picture script |
| benches/ | ngspice testbenches, their Tcl post scripts and the trim search |
| tcl/measure.tcl | measurement procedures (box TC, line, code choice, averages, Tian's loop gain, phase margin, dB magnitude, settling, extracted net capacitance) |
| tcl/layout_rows.tcl | row, track and terminal procedures shared by the layout scripts |
| tcl/cases.tcl | tree copies, netlist edits and signoff output readers for the long runs |
| runs/ | the long runs outside CI and their configuration of crossing corners |
| tests/ | tests of the measurement code, the long-run code and the co-simulation, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, the results of the long runs and the pictures of the drawn blocks |

## 5. Tools and use

The project needs `signoff`, the project's sign-off command, with ngspice 45 (with d_cosim and ivlng), Icarus Verilog, tclsh 8.6, Magic and the sky130A kit under PDK_ROOT. The seqflow bench also needs OpenROAD, Yosys, KLayout, GNU time and the stock OpenROAD flow under FLOW_HOME. `make pictures` also needs the klayout module of $PYTHON_EXE. Only the last line SIGNOFF PASS of `signoff run` is a sign-off. This revision ends in SIGNOFF OPEN on signoff/corvane.toml, because the model and the sequencer checks stand in signoff/pending, and in SIGNOFF PASS on the configurations of the two drawn blocks.

| Command | What it does |
|---|---|
| `make` | builds the sequencer and runs the whole macro waking at typical, printing VREF, the STARTED time and the wake-up time |
| `make test` | runs the measurement and co-simulation tests, then `signoff run` on each configuration in signoff/ |
| `make flow` | takes the sequencer through the stock OpenROAD flow into build/flow, printing the routing violations and the worst setup and hold slack over the slow and fast corners |
| `make layout` | runs each script in layout/ through Magic into build/layout (GDS, .mag and the core's centroid offsets) |
| `make pictures` | renders each drawn cell to doc/CELL.png through KLayout's Python module |
| `make mismatch300` | wakes 300 mismatch samples from power-down at each corner, outside CI |
| `make startup_offsets` | start-up with the OTA offset forced to plus and minus 3 sigma, at PTAT 0 and 15, ss at -40 C and ff at 125 C, outside CI |
| `make crossings` | wake-up, loop and power-down at the crossing corners of runs/long.toml, outside CI |
| `make trimlines` | line regulation at PTAT 0 and 15 and output codes 0 and 7, ss at -40 C and ff at 125 C, outside CI |
| `make slowslew`, `make fastslew` | wake-up at ss with the OTA second-stage current scaled by 0.75 and 1.25, outside CI |
| `make count` | VREF against its final value at READY for COUNT 0 to 8, ss and ff, outside CI |
| `bash .ci/run` | installs the Debian packages, checks the machine's tools and runs `make test` with an empty HOME |

The long runs write their logs and a summary under build/runs, and edit copies of the project under build/cases alone. They name devices inside the OTA through the Makefile variables OTA_INPUT and SECOND_STAGE alone.

`.ci/run` took 1774 s on this machine (8 cores) for commit 98e71cf, of which the specification check of signoff/corvane.toml took 1671 s. Its six start-up runs took 15 to 17 minutes each, against the 20 minutes the configuration allows a run, and another worker's long runs shared the machine for the first quarter of an hour. On a clean clone of commit 6056a47, which holds the same circuit, `.ci/run` took 1300 s with the machine otherwise idle (1192 s for the specification check), and every figure of the results table came out the same.
