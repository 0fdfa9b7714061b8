# Corvane

Corvane is a 0.5 V reference hard macro for a SKY130 power-management chip. It feeds the buck and LDO error amplifiers and the supervisors, and it is parked in power-down between bursts. The circuit is an all-MOS current-mode bandgap. Weak-inversion nfet_01v8 devices at 8:1 replace the junctions, three matched pfet_01v8 mirrors share one gate line (VG), and res_high_po unit resistors sum a PTAT and a CTAT current into the output string. A two-stage Miller OTA with a pMOS input pair holds the split-string taps equal. The PTAT trim (4 bits) sets the slope, the output trim (3 bits) sets the value, and a 1 MHz SystemVerilog sequencer raises READY a pin-set number of cycles after the start-up detector releases.

This revision is the first whole circuit at transistor level. Every analog block is schematic only, and no block has been laid out.

## 1. Block diagram

The macro is built from four analog leaves and the sequencer.

```
                VDD
       +---------+---------+-------------------+
       |         |         |                   |
     [MP1]     [MP2]     [MP3]  <--- VG ---+---[corvane_startup]--> STARTED --+
       |         |         |               |     (sense, release,           |
      VA        VB        R2 string        |      injection into TAPA,      |
   MN1 || R1A  R0+MN2||R1B  |  tap select  |      slew boost into S1)       |
       |         |          +--> VREF      |                                v
     TAPA      TAPB                        |                      [corvane_seq] --> READY
       |         |                         |                       CLK, COUNT[3:0]
       +--> [corvane_ota] --- OUT ---------+
                 ^
     PD --> [corvane_pd]: VG pull-up, S1 clamp, VREF pull-down, bias and injection cuts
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

READY rises on the third plus COUNT rising clock edge after STARTED rises. COUNT = 0 is legal, but VREF may then still be settling when READY rises. On the circuit of commit c613a20, with the core and the OTA extracted, the least COUNT that kept VREF within 0.5% of its final value from READY on was 5 at ss and -40 C and 7 at ff and 125 C (Corvane long runs, section 6). The typical corner was not run.

## 3. Results

The following figures come from the schematic (no layout is extracted yet), from `signoff run signoff/corvane.toml` as run by `.ci/run` on commit f5167b9 on 2026-12-22. The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistance and capacitance, and ff at 1.98 V and 125 C with low.

| Row | Limit | Worst (schematic) | Where | Status |
|---|---|---|---|---|
| TC after trim, box method | at most 100 ppm/C | 41.6 ppm/C | ff | met |
| Line regulation, 1.62 to 1.98 V | at most 8 mV | 1.53 mV | ff | met |
| VREF mismatch sigma before trim | at most 5 mV | 3.34 mV | tt, 30 seeds | met |
| Wake-up, COUNT = 8, 2 pF | at most 25 us | 15.0 us | ss, PTAT 0 | met |
| Supply current | at most 40 uA | 30.0 uA | tt, PTAT 15 | met |
| Power-down current | at most 0.5 uA | 0.011 uA | ff, PTAT 15 | met |
| OTA loop phase margin | at least 50 deg | 61.8 deg | ss, PTAT 0 | met |
| VREF before trim, typical | 0.495 to 0.505 V | 0.5032 V | tt | met |
| VREF before trim, every corner | 0.45 to 0.55 V | 0.5121 V | ss | met |
| Start-up, hot and cold | at most 20 us | 12.4 us | ss, -40 C | met |
| TC, stretch | at most 50 ppm/C | 41.6 ppm/C | ff | met |
| Output noise, 10 Hz to 100 kHz | at most 100 uVrms | 191 uVrms | ff | missed, stretch |

The trim search of the same run chose these codes.

| Corner | PTAT code | Output code | VREF at 20 C |
|---|---|---|---|
| tt | 8 | 4 | 0.5032 V |
| ss | 9 | 3 | 0.5040 V |
| ff | 7 | 5 | 0.5028 V |

The wake-up bench of the same run prints the STARTED time, 2.5 us at ff, 3.4 us at tt and 4.9 us at ss after PD falls, and the OTA tail margin (source-drain voltage of the tail device), 0.19 V at ss and -40 C. In the start-up bench of the same run, READY never rose while VDD was in range and VREF was outside 0.5% of its final value, in any case at any corner.

The start-up detector releases at 33% to 53% of the final current. That was measured as VREF at the STARTED edge over its final value, in copies of the wake-up decks of `signoff sim` at PTAT 0, 8 and 15 with that one measure added, on the circuit of commit f5167b9. On the same circuit, `signoff sim signoff/corvane.toml mismatch --samples 300` (what `make mismatch300` runs) woke 300 mismatch samples from power-down at each corner, and every sample started, with a VREF sigma before trim of 3.71 mV at tt, 3.86 mV at ss and 3.55 mV at ff.

Every item not yet built is listed with its reason in signoff/pending, which CI prints.

## 4. Files

| Path | Contents |
|---|---|
| design/ | the four leaves and the top level, hand-written SPICE |
| rtl/ | the sequencer and its d_cosim wrapper |
| layout/ | the Magic scripts that draw the core and the OTA from the kit's device generators, and the picture script |
| benches/ | ngspice testbenches, their Tcl post scripts and the trim search |
| tcl/measure.tcl | measurement procedures (box TC, line, code choice, averages, Tian's loop gain, phase margin, settling) |
| tcl/cases.tcl | tree copies, netlist edits and signoff output readers for the long runs |
| runs/ | the long runs outside CI and their configuration of crossing corners |
| tests/ | tests of the measurement code, the long-run code and the co-simulation, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, the results of the long runs and the pictures of the drawn blocks |

## 5. Tools and use

The project needs `signoff`, the project's sign-off command, with ngspice 45 (with d_cosim and ivlng), Icarus Verilog, tclsh 8.6, Magic and the sky130A kit under PDK_ROOT. `make pictures` also needs the klayout module of $PYTHON_EXE. Only the last line SIGNOFF PASS of `signoff run` is a sign-off. This revision ends in SIGNOFF OPEN, because the model, the sequencer checks and the layout stand in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the sequencer and runs the whole macro waking at typical, printing VREF, the STARTED time and the wake-up time |
| `make test` | runs the measurement and co-simulation tests, then `signoff run` on each configuration in signoff/ |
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

`.ci/run` took 218 s on this machine (8 cores) for commit f5167b9, of which the specification check took 205 s.
