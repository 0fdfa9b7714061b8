==================
Corvane long runs
==================

Corvane is a 0.5 V all-MOS current-mode bandgap reference on SKY130. The long runs check the macro at points that the sign-off configuration does not reach: forced OTA offsets at start-up, crossings of the process, resistor, temperature and supply corners, line regulation at the extreme trim codes, a scaled OTA second stage and the least safe READY delay. They are make targets outside CI. Each one writes its logs and a summary under build/runs, and edited copies of the project under build/cases, never in the product.

Sections 1 to 7 hold for the circuit of commit c613a20. The OTA was changed after those runs (a third Miller zero resistor unit, and the tail mirrored from the sink line with a larger start-up kick on that line), and section 8 gives the runs repeated on the circuit of commit 98e71cf. Section 10 gives the count target on the circuit whose start-up releases STARTED once, and section 11 the count target on the circuit of this revision, with the output filter and all five leaves extracted. The other targets were not repeated on either, because each takes from 11 minutes to over an hour of the machine. In every run the core and the OTA were simulated extracted from their drawn layout (capacitance only) and the start-up and power-down blocks as schematics, except in the slew runs of section 5, where the OTA is its edited schematic.

On commit c613a20 the start-up and slew targets stopped before their first simulation, because the case copy under build/cases held the sequencer but not the drawn layouts that the sign-off configuration names. Commit 9d69247 copies those layouts too and changes nothing else, so these targets and the count target were run from it. Its design, benches and signoff folders are those of commit c613a20.

1. Targets
==========

The targets below were each run once on this machine, with one or two ngspice processes as given (JOBS).

.. list-table::
   :header-rows: 1
   :widths: 20 50 10 10 10

   * - Target
     - Cases
     - Runs
     - JOBS
     - Time
   * - startup_offsets
     - start-up bench at ss, -40 C and ff, 125 C, PTAT 0 and 15, OTA offset of plus and minus 3 sigma, after 30 mismatch samples at each of the three corners
     - 8 + 90
     - 2
     - not finished
   * - crossings
     - wake-up, loop and power-down benches at six crossing corners, PTAT 0, 8 and 15
     - 54
     - 1
     - 15.7 min
   * - trimlines
     - line bench at ss, -40 C and ff, 125 C, PTAT 0 and 15, output codes 0 and 7
     - 8
     - 1
     - 1.9 min
   * - slowslew, fastslew
     - wake-up bench at ss, -40 C, second-stage current times 0.75 and 1.25, PTAT 0, 8 and 15
     - 3 each
     - 1
     - 1.1 and 0.9 min
   * - count
     - COUNT bench at ss, -40 C and ff, 125 C, PTAT 0, 8 and 15, COUNT 0 to 8
     - 54
     - 1
     - 20.4 min
   * - mismatch300
     - mismatch bench, 300 samples at each of tt, ss and ff
     - 900
     - none
     - not run

A mismatch sample of the extracted circuit took about 3 s of one core, so mismatch300 needs about 45 core-minutes. It was not run on this commit, and the start-up target was therefore not repeated with the offset of 300 samples.

The OTA is named in the Makefile through the variables below alone, so that the long runs follow a rework of its netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Variable
     - Value
     - Meaning
   * - OTA_INPUT
     - XOTA TAPB
     - OTA instance in design/corvane.spice and the net on its INP pin
   * - SECOND_STAGE
     - corvane_ota w XM10
     - leaf, parameter and devices of the OTA second-stage current source
   * - SIGMAS
     - 3
     - forced offset in sigmas of the tap offset
   * - OFFSET_MV
     - empty
     - forced offset in mV, which skips the mismatch runs when given
   * - JOBS
     - 2
     - ngspice processes of each `signoff sim` call

2. Start-up with a forced OTA offset
====================================

In closed loop the OTA holds its two inputs apart by its own offset, so the tap difference V(TAPA) - V(TAPB) of the mismatch bench (tap_offset_mv) is the input-referred offset of the OTA. Its sigma over the 30 mismatch samples of each corner was as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of tap_offset_mv
     - Range of tap_offset_mv
     - VREF sigma
   * - tt_027C_1v80
     - 0.475 mV
     - -0.66 to +1.16 mV
     - 3.86 mV
   * - ss_n40C_1v62
     - 0.482 mV
     - -0.67 to +1.16 mV
     - 4.22 mV
   * - ff_125C_1v98
     - 0.460 mV
     - -0.63 to +1.13 mV
     - 3.48 mV

The offset forced was 3 times the worst sigma, 1.446 mV. A source VOFS was placed in series with the INP pin of XOTA in a copy of design/corvane.spice, so that INP sits that far above TAPB, and the startup bench was run in the copy through `signoff sim` with the offset of either sign. The startup bench runs five cases in turn (fast ramp, dip to 1.0 V, PD pulse, fall to 0.3 V, 1 ms ramp). A case passes when VREF settles within 0.5% of its final value, READY never rises while VREF is outside that band and VDD is in range, and STARTED is high at the end of the case.

The following results came from commit c613a20 (run from commit 9d69247). Settling is that of the slowest of the five cases, which was the fast ramp in every run, and the VREF peak is the highest over the five cases. READY early is the time READY was high while VREF was outside its band.

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT code
     - Offset
     - Settled by
     - VREF peak
     - READY early
     - STARTED at the end of each case
   * - ss_n40C_1v62
     - 0
     - -1.446 mV
     - 15.72 us
     - 0.763 V
     - 1.66 us (fast ramp)
     - high
   * - ss_n40C_1v62
     - 0
     - +1.446 mV
     - 12.70 us
     - 0.753 V
     - never
     - high
   * - ss_n40C_1v62
     - 15
     - -1.446 mV
     - 15.94 us
     - 0.790 V
     - 1.82 us (fast ramp)
     - high
   * - ss_n40C_1v62
     - 15
     - +1.446 mV
     - 12.98 us
     - 0.782 V
     - never
     - high
   * - ff_125C_1v98
     - 0
     - -1.446 mV
     - 12.14 us
     - 0.869 V
     - never
     - high
   * - ff_125C_1v98
     - 0
     - +1.446 mV
     - no result
     - no result
     - no result
     - no result
   * - ff_125C_1v98
     - 15
     - -1.446 mV
     - 12.30 us
     - 0.986 V
     - never
     - high
   * - ff_125C_1v98
     - 15
     - +1.446 mV
     - no result
     - no result
     - no result
     - no result

The six runs that finished gave 3 failures (two READY-early cases and the start-up row at ss). At ss and -40 C with the offset of -1.446 mV, READY rose 1.66 us (PTAT 0) and 1.82 us (PTAT 15) early in the fast ramp, while VREF was still outside its band, and VREF settled 15.72 and 15.94 us after the ramp. The startup bench then prints 1000 us for the case, so the start-up row (at most 20 us) was missed at ss. With +1.446 mV the same cases settled by 12.70 and 12.98 us and READY never rose early, so the negative offset slows the final approach at cold. At ff and 125 C the two runs with -1.446 mV settled by 12.14 and 12.30 us and READY never rose early. The two runs with +1.446 mV at ff had not finished when this record was written, after more than 13 min each on a loaded machine, so they have no result and that half of the corner is not verified. STARTED was high at the end of every case of every finished run.

VREF peaked at 0.79 V at ss, after the PD pulse, and at 0.99 V at ff and 125 C, after the dip to 1.0 V, before it settled. No row bounds the peak, and READY was low while VREF was outside its band in these cases, so only a load that uses VREF before READY sees it.

The sigma of 300 samples is not known for this circuit (section 7), so the target was not repeated with OFFSET_MV.

3. Crossing corners
===================

The crossing corners are set in runs/long.toml, which takes in the sign-off configuration whole and adds corners and benches. It lies outside signoff/, so CI never runs it. Each corner below was run through `signoff sim runs/long.toml wakeup loop powerdown --corner ...`, so the rows of the locked limits file were judged there at PTAT 0, 8 and 15. The corner names give process, temperature and supply, and the suffix the resistor and capacitor corner where it differs from the one that the sign-off corners pair with that process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - VDD
     - Resistors
   * - ff_125C_1v62
     - ff
     - 125 C
     - 1.62 V
     - low
   * - ss_n40C_1v62_rlow
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ss_125C_1v62_rlow
     - ss
     - 125 C
     - 1.62 V
     - low
   * - ff_n40C_1v98_rhigh
     - ff
     - -40 C
     - 1.98 V
     - high
   * - ff_125C_1v98_rhigh
     - ff
     - 125 C
     - 1.98 V
     - high
   * - ss_n40C_1v98
     - ss
     - -40 C
     - 1.98 V
     - high

The target ran on commit c613a20 and ended with 8 failures. The phase margin and power-down current rows were met at every corner. The wake-up and VREF rows were not measured, because 6 of the 18 wake-up runs printed no wake-up time (ff_125C_1v62 at PTAT 8 and 15, ss_125C_1v62_rlow at PTAT 15, and ff_125C_1v98_rhigh at every code). In each of these runs VREF rose into its 0.5% band from below and never crossed the upper edge of the band, so the measure t_high of benches/wakeup.sp found no crossing, and the wake-up time, which is computed from it, was left undefined. The wakeup bench allows t_high to fail, but the lines that follow it do not. This is a fault of the bench's measurement, which was not changed here.

The table gives the worst figure of each corner over the three PTAT codes, except VREF, which is the figure at PTAT 8. For the six runs without a wake-up time, the wake-up was taken by hand from the measures that the run did print, as the later of READY rising and VREF entering the band (t_low), after PD falling.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up
     - STARTED after PD
     - VREF, PTAT 8
     - Phase margin
     - Power-down current
   * - ff_125C_1v62
     - 12.02 us
     - 1.71 us
     - 0.4956 V
     - 64.1 deg
     - 0.185 uA
   * - ss_n40C_1v62_rlow
     - 12.02 us
     - 1.40 us
     - 0.5170 V
     - 50.3 deg
     - 0.122 uA
   * - ss_125C_1v62_rlow
     - 12.02 us
     - 1.80 us
     - 0.5173 V
     - 62.7 deg
     - 0.189 uA
   * - ff_n40C_1v98_rhigh
     - 17.02 us
     - 1.24 us
     - 0.4883 V
     - 54.8 deg
     - 0.125 uA
   * - ff_125C_1v98_rhigh
     - 13.03 us
     - 1.54 us
     - 0.4831 V
     - 66.5 deg
     - 0.191 uA
   * - ss_n40C_1v98
     - 12.02 us
     - 1.21 us
     - 0.5095 V
     - 52.8 deg
     - 0.128 uA

The limits are 25 us, 0.45 to 0.55 V, 50 degrees and 0.5 uA. The least phase margin, 50.25 degrees, came at ss with low resistance and -40 C, at PTAT 0, which leaves 0.25 degrees. The row vref_typical is held at the typical corner alone, and `signoff sim` judges it at whatever corner it is given, so the target sets it aside. The ss corner at -40 C with 1.62 V and high resistance is the sign-off corner ss_n40C_1v62 itself, which CI runs.

At ff with high resistance and 125 C, READY rose 12.02 us after PD at every code, while VREF entered its band 12.10, 12.52 and 13.03 us after PD at PTAT 0, 8 and 15. READY therefore rose up to 1.0 us before VREF was valid, at the default COUNT of 8. The wakeup bench does not judge that, and the wake-up row would have been met. At ff with high resistance and -40 C, READY rose 17.02 us after PD, 5 us later than at every other corner, although STARTED rose after 1.24 us and VREF settled by 9.35 us. Its cause was not examined. Before trim, VREF at PTAT 0 fell to 0.4444 V at ff with high resistance and 125 C, which no row bounds.

4. Line regulation at the extreme codes
=======================================

The bench benches/trimline.sp wakes the macro from power-down at the corner's supply, then steps VDD and the logic supply to 1.62, 1.80 and 1.98 V and takes VREF 58 us after each step. line_mv is the largest minus the least of the three. VREF moved by less than 1 uV over the last 10 us of every run, and STARTED was high at the end of every run. The following results came from commit c613a20.

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT code
     - Output code
     - VREF at 1.62 V
     - VREF at 1.98 V
     - Line
   * - ss_n40C_1v62
     - 0
     - 0
     - 0.4516 V
     - 0.4518 V
     - 0.212 mV
   * - ss_n40C_1v62
     - 0
     - 7
     - 0.5118 V
     - 0.5121 V
     - 0.241 mV
   * - ss_n40C_1v62
     - 15
     - 0
     - 0.4975 V
     - 0.4982 V
     - 0.659 mV
   * - ss_n40C_1v62
     - 15
     - 7
     - 0.5638 V
     - 0.5646 V
     - 0.748 mV
   * - ff_125C_1v98
     - 0
     - 0
     - 0.4243 V
     - 0.4245 V
     - 0.187 mV
   * - ff_125C_1v98
     - 0
     - 7
     - 0.4809 V
     - 0.4811 V
     - 0.211 mV
   * - ff_125C_1v98
     - 15
     - 0
     - 0.5015 V
     - 0.5020 V
     - 0.506 mV
   * - ff_125C_1v98
     - 15
     - 7
     - 0.5684 V
     - 0.5689 V
     - 0.574 mV

The worst, 0.748 mV at ss with both codes at their top, is well inside the 8 mV that the specification holds at the best code.

5. Second-stage current
=======================

The second stage of the OTA is the pMOS M9 from VDD with the nMOS sink XM10, biased from NB, as its current source. The width of XM10 was scaled by 0.75 and by 1.25 in a copy of design/corvane_ota.spice, with its drain and source areas scaled alike and each perimeter grown by twice the change in width. The copy of the sign-off configuration drops the layout of corvane_ota, so the OTA was simulated as its edited schematic, and the run log of each target says so. The core stayed extracted. The wake-up bench then ran at ss_n40C_1v62 at PTAT 0, 8 and 15.

The following results came from commit c613a20 (run from commit 9d69247). The wake-up figure is set by READY, which rises on a clock edge, so it moves in steps of 1 us.

.. list-table::
   :header-rows: 1

   * - Second-stage current
     - PTAT code
     - Wake-up
     - STARTED after PD
     - VREF
     - VREF peak
   * - 0.75 times
     - 0
     - 12.02 us
     - 1.74 us
     - 0.4858 V
     - 0.542 V
   * - 0.75 times
     - 8
     - 12.02 us
     - 1.74 us
     - 0.5089 V
     - 0.558 V
   * - 0.75 times
     - 15
     - 12.02 us
     - 1.74 us
     - 0.5351 V
     - 0.581 V
   * - 1.25 times
     - 0
     - 12.02 us
     - 1.66 us
     - 0.4862 V
     - 0.494 V
   * - 1.25 times
     - 8
     - 12.02 us
     - 1.66 us
     - 0.5093 V
     - 0.515 V
   * - 1.25 times
     - 15
     - 12.02 us
     - 1.66 us
     - 0.5356 V
     - 0.540 V

Both met the 25 us of the wake-up row, and READY rose on the same clock edge in every run. The smaller sink released later and left a higher VREF peak, up to 0.581 V at PTAT 15. The unscaled circuit was not run at this corner within this target.

6. READY delay
==============

The bench benches/count.sp is the wake-up bench with COUNT set by the parameter count_code. From READY rising to the end of the run, VREF must stay within 0.5% of its final value. The table gives the largest deviation in that time at COUNT 0 and 1, and the least COUNT from which every higher COUNT up to 8 stays in the band, on commit c613a20 (run from commit 9d69247).

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT code
     - COUNT 0
     - COUNT 1
     - Least safe COUNT
   * - ss_n40C_1v62
     - 0
     - 37.73%
     - 33.11%
     - 5
   * - ss_n40C_1v62
     - 8
     - 40.53%
     - 36.15%
     - 5
   * - ss_n40C_1v62
     - 15
     - 43.38%
     - 38.95%
     - 5
   * - ff_125C_1v98
     - 0
     - 46.23%
     - 46.23%
     - 7
   * - ff_125C_1v98
     - 8
     - 50.47%
     - 50.46%
     - 7
   * - ff_125C_1v98
     - 15
     - 54.59%
     - 54.59%
     - 7

The least safe COUNT is 5 at ss and -40 C and 7 at ff and 125 C on this circuit, against 3 and 2 on the circuit of commit 6be9353. At ss, COUNT 4 left VREF 1.61% to 1.83% away from its final value and COUNT 5 at most 0.44% (PTAT 0). At ff, COUNT 6 left 0.69% to 1.14% and COUNT 7 at most 0.24% (PTAT 15). The default of 8 keeps only 1 us of margin at ff and 125 C, and at the crossing corner ff_125C_1v98_rhigh it was not enough (section 3). The typical corner and the other crossing corners were not run.

7. Mismatch, 300 samples
========================

`make mismatch300` was not run on this commit (section 1). The only mismatch figures of this circuit are those of the 30 samples per corner of section 2. Section 9 gives 300 samples and the contribution of each source on the final circuit.

8. Runs on the circuit of commit 98e71cf
========================================

The targets below were run once more on 2026-12-23, from commits 05c180c to 91049ff, whose design, layout and benches folders hold the circuit of commit 98e71cf (the later commits change documents, the wake-up measure and the layout scripts' code, not the drawn cells). The core and the OTA were simulated extracted, except in the slew runs, where the OTA was its edited schematic. The wake-up bench of these runs takes its settling time from the last crossing of the 0.5% band on either side, which cured the unmeasured wake-up rows of section 3.

.. list-table::
   :header-rows: 1
   :widths: 18 52 15 15

   * - Target
     - Result
     - JOBS
     - Time
   * - startup_offsets
     - offset forced at 1.446 mV, the 3-sigma figure of section 2, given as OFFSET_MV. At ss and -40 C every case started and READY was never early, with the fast ramp settling by 12.78 to 13.28 us and a VREF peak of 0.817 to 0.830 V. At ff and 125 C every case started and READY was never early too, with the fast ramp settling by 8.18 to 8.98 us and a VREF peak of 0.752 to 0.939 V. The peaks come from the PD-pulse and dip cases, as without an offset.
     - 8
     - 25.7 min
   * - crossings
     - every row met at the six crossing corners. Wake-up 13.0 to 15.0 us, least phase margin 59.3 degrees (ss, -40 C, 1.62 V, low resistance, PTAT 0), power-down current at most 0.19 uA
     - 4
     - 4.8 min
   * - trimlines
     - line regulation 0.23 to 0.88 mV, the worst at ss, -40 C, PTAT 15 and output code 7
     - 2
     - 1.6 min
   * - slowslew
     - second-stage sink at 0.75 times: wake-up 13.0 us, STARTED at 1.76 us, VREF peak at most 0.547 V
     - 3
     - 0.4 min
   * - fastslew
     - second-stage sink at 1.25 times: wake-up 14.0 us, STARTED at 1.69 us, VREF peak at most 0.535 V
     - 3
     - 0.4 min
   * - count
     - least safe COUNT 3 at ss and -40 C (VREF 12.8 to 17.7% away at COUNT 1) and 1 at ff and 125 C (2.8 to 5.8% away at COUNT 0)
     - 3
     - 9.5 min
   * - mismatch300
     - stopped after 24 samples at tt: with the core and the OTA extracted a sample took about 15 s at JOBS 8, so the three corners needed about an hour, which did not fit. The last 30-sample sigma is 4.34 mV at tt (CI run of commit 98e71cf)
     - 8
     - not finished

9. Mismatch of the final circuit
================================

`make mismatch300` and `make mismatch_sources` were run on 2026-12-23 from commit 0ce4a5c, which holds the circuit of commit 98e71cf, at JOBS 4 each and side by side. Both take VREF at PTAT 8 and output code 4 after a wake-up from power-down, with fixed seeds 1 to 300.

The table gives the spread of 300 samples of the whole macro, with the core and the OTA extracted (mismatch300) and with every block as schematic (the whole-macro run of mismatch_sources).

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, sigma
     - Extracted, range
     - Tap offset sigma
     - Schematic, sigma
   * - tt_027C_1v80
     - 4.28 mV
     - 487.7 to 510.9 mV
     - 0.53 mV
     - 4.09 mV
   * - ss_n40C_1v62
     - 4.75 mV
     - 496.9 to 521.8 mV
     - 0.56 mV
     - 4.48 mV

The specification's limit of 5 mV is judged on 30 samples at tt, where CI reads 4.34 mV. At ss the 300 extracted samples come within 0.25 mV of the limit.

mismatch_sources gives the spread of each source alone. In each run the kit's mismatch_factor is set to zero inside every other leaf, and inside the core the devices outside the source are placed through wrappers of the kit's devices that set it to zero, so the other devices keep their nominal values. The runs are on the schematic because the edit is made in the netlists. The share is the source's variance over that of the whole macro on the schematic.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
     - tt, sigma
     - tt, share
     - ss, sigma
     - ss, share
   * - OTA
     - every device of corvane_ota
     - 3.50 mV
     - 73.2 %
     - 3.71 mV
     - 68.6 %
   * - Mirrors
     - MP1 to MP3
     - 1.90 mV
     - 21.6 %
     - 2.28 mV
     - 25.9 %
   * - R1 strings
     - R1A and R1B
     - 1.72 mV
     - 17.7 %
     - 2.01 mV
     - 20.1 %
   * - Weak-inversion pair
     - MN1 and the eight MN2 units
     - 0.75 mV
     - 3.4 %
     - 0.76 mV
     - 2.8 %
   * - R2 and its taps
     - R2 units, tap select and its decoding
     - 0.45 mV
     - 1.2 %
     - 0.46 mV
     - 1.0 %
   * - R0 and its switches
     - R0 units and the PTAT switches
     - 0.30 mV
     - 0.5 %
     - 0.24 mV
     - 0.3 %
   * - Start-up
     - every device of corvane_startup
     - 0.001 mV
     - 0.0 %
     - 0.000 mV
     - 0.0 %
   * - Power-down stage
     - every device of corvane_pd
     - 0.001 mV
     - 0.0 %
     - 0.000 mV
     - 0.0 %

The root sum of squares of the sources is 4.44 mV at tt and 4.88 mV at ss, against 4.09 and 4.48 mV for the whole macro, so the shares add up to about 118% rather than 100%. The cause of the difference was not examined. The OTA gives most of the spread, 3.5 mV against the 2.2 mV of the mismatch budget (Corvane architecture, section 4), and the mirrors and the R1 strings come next. The mismatch of the start-up and of the power-down stage moves VREF by less than 1 uV.

The two targets took 11 minutes (mismatch300, 600 samples extracted) and 26.8 minutes (mismatch_sources, 9 runs of 600 samples on the schematic) on this machine.

10. Least safe COUNT of the single-release start-up
===================================================

`make count` was run on 2026-12-23 from commit 9e87f2f at JOBS 5, with the core and the OTA extracted and the start-up block and the power-down stage of that commit as schematic. STARTED now rises once, at the hand-over, so the sequencer counts from about 5.1 to 5.5 us after PD instead of from the second rise of the earlier circuit. The table gives the largest deviation of VREF from its final value after READY rises, at COUNT 0 and 1, and the least COUNT from which every higher COUNT up to 8 stays within 0.5%.

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT code
     - COUNT 0
     - COUNT 1
     - Least safe COUNT
   * - ss_n40C_1v62
     - 0
     - 2.38 %
     - 0.52 %
     - 2
   * - ss_n40C_1v62
     - 8
     - 4.08 %
     - 0.24 %
     - 1
   * - ss_n40C_1v62
     - 15
     - 6.08 %
     - 0.52 %
     - 2
   * - ff_125C_1v98
     - 0
     - 0.04 %
     - 0.03 %
     - 0
   * - ff_125C_1v98
     - 8
     - 0.10 %
     - 0.01 %
     - 0
   * - ff_125C_1v98
     - 15
     - 0.49 %
     - 0.03 %
     - 0

The least safe COUNT is 2 at ss and -40 C and 0 at ff and 125 C, against 3 and 1 on the circuit of commit 98e71cf (section 8). The sequencer testbench checks VREF within 0.5% while READY is high from COUNT 2 up, and the default of 8 leaves six cycles of margin. The target took 4.9 minutes for 54 runs. The typical corner and the crossing corners were not run.

11. Least safe COUNT with the output filter
===========================================

`make count` was run on 2026-12-24 from commit 58bac52 at JOBS 8, with all five leaves extracted, for COUNT 0 to 15 at PTAT 0, 8 and 15 with LOWNOISE low and high (192 runs). During a wake-up the bypass conducts, so CF and the 2 pF load sit on the core tap, and the settling after STARTED is slower than on the circuit of section 10. The table gives the largest deviation of VREF from the core tap's final value after READY rises, at COUNT 0 and 1, and the least COUNT from which every higher COUNT up to 15 stays within 0.5%.

.. list-table::
   :header-rows: 1

   * - Corner
     - LOWNOISE
     - PTAT code
     - COUNT 0
     - COUNT 1
     - Least safe COUNT
   * - ss_n40C_1v62
     - low
     - 0
     - 10.44 %
     - 4.78 %
     - 5
   * - ss_n40C_1v62
     - low
     - 8
     - 12.44 %
     - 5.85 %
     - 5
   * - ss_n40C_1v62
     - low
     - 15
     - 14.82 %
     - 7.21 %
     - 5
   * - ss_n40C_1v62
     - high
     - 0
     - 10.44 %
     - 4.78 %
     - 5
   * - ss_n40C_1v62
     - high
     - 8
     - 12.44 %
     - 5.85 %
     - 5
   * - ss_n40C_1v62
     - high
     - 15
     - 14.82 %
     - 7.21 %
     - 5
   * - ff_125C_1v98
     - low
     - 0
     - 0.89 %
     - 0.28 %
     - 1
   * - ff_125C_1v98
     - low
     - 8
     - 0.25 %
     - 0.09 %
     - 0
   * - ff_125C_1v98
     - low
     - 15
     - 1.69 %
     - 0.59 %
     - 2
   * - ff_125C_1v98
     - high
     - 0
     - 0.89 %
     - 0.28 %
     - 1
   * - ff_125C_1v98
     - high
     - 8
     - 0.25 %
     - 0.09 %
     - 0
   * - ff_125C_1v98
     - high
     - 15
     - 1.69 %
     - 0.59 %
     - 2

The least safe COUNT is 5 at ss and -40 C and 2 at ff and 125 C, in both modes, because FILTER rises only 8 cycles after READY and the two modes are the same circuit until then. The sequencer testbench checks VREF within 0.5% while READY is high from COUNT 5 up, with the model's ss timing, and the default of 8 leaves three cycles of margin. The target took 11.6 minutes for 192 runs with no failed run. The typical corner and the crossing corners were not run.
