==================
Corvane long runs
==================

Corvane is a 0.5 V all-MOS current-mode bandgap reference on SKY130. The long runs check the schematic at points that the sign-off configuration does not reach: forced OTA offsets at start-up, crossings of the process, resistor, temperature and supply corners, line regulation at the extreme trim codes, a scaled OTA second stage and the least safe READY delay. They are make targets outside CI. Each one writes its logs and a summary under build/runs, and edited copies of the project under build/cases, never in the product.

The results below hold for the circuit of the commits named, whose design/ folder is that of commit 6be9353. The OTA, and possibly the start-up block and the top level, are being reworked, so every run must be repeated on the new circuit.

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
     - 10.8 min
   * - crossings
     - wake-up, loop and power-down benches at six crossing corners, PTAT 0, 8 and 15
     - 54
     - 1
     - 3.3 min
   * - trimlines
     - line bench at ss, -40 C and ff, 125 C, PTAT 0 and 15, output codes 0 and 7
     - 8
     - 1
     - 0.4 min
   * - slowslew, fastslew
     - wake-up bench at ss, -40 C, second-stage current times 0.75 and 1.25, PTAT 0, 8 and 15
     - 3 each
     - 2
     - 0.2 min each
   * - count
     - COUNT bench at ss, -40 C and ff, 125 C, PTAT 0, 8 and 15, COUNT 0 to 8
     - 54
     - 1
     - 5.9 min
   * - mismatch300
     - mismatch bench, 300 samples at each of tt, ss and ff
     - 900
     - 2
     - 6.3 min

The OTA is named in the Makefile through the variables below alone, so that the long runs follow a rework of its netlist once they are updated.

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
     - corvane_ota w XM6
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
   * - tt_027C_1v80
     - 0.391 mV
   * - ss_n40C_1v62
     - 0.372 mV
   * - ff_125C_1v98
     - 0.411 mV

The offset forced was 3 times the worst sigma, 1.233 mV. A source VOFS was placed in series with the INP pin of XOTA in a copy of design/corvane.spice, so that INP sits that far above TAPB, and the startup bench was run in the copy through `signoff sim` with the offset of either sign. The startup bench runs five cases in turn (fast ramp, dip to 1.0 V, PD pulse, fall to 0.3 V, 1 ms ramp). A case passes when VREF settles within 0.5% of its final value, READY never rises while VREF is outside that band and VDD is in range, and STARTED is high at the end of the case.

The following results came from commit ea8b7ba. Settling is that of the slowest of the five cases, which was the fast ramp in every run, and the VREF peak is the highest over the five cases.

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
     - -1.233 mV
     - 13.08 us
     - 0.846 V
     - never
     - high
   * - ss_n40C_1v62
     - 0
     - +1.233 mV
     - 12.32 us
     - 0.845 V
     - never
     - high
   * - ss_n40C_1v62
     - 15
     - -1.233 mV
     - 12.48 us
     - 0.847 V
     - never
     - high
   * - ss_n40C_1v62
     - 15
     - +1.233 mV
     - 12.58 us
     - 0.847 V
     - never
     - high
   * - ff_125C_1v98
     - 0
     - -1.233 mV
     - 7.62 us
     - 1.300 V
     - never
     - high
   * - ff_125C_1v98
     - 0
     - +1.233 mV
     - 7.70 us
     - 1.300 V
     - never
     - high
   * - ff_125C_1v98
     - 15
     - -1.233 mV
     - 7.80 us
     - 1.303 V
     - never
     - high
   * - ff_125C_1v98
     - 15
     - +1.233 mV
     - no result
     - no result
     - no result
     - no result

Seven of the eight runs started in every case, and READY never rose early in them. The run at ff, PTAT 15 and +1.233 mV failed. ngspice stopped at 60.67 us, on the falling edge of the dip, with a time reversal in the Icarus shim of d_cosim, and it stopped at the same point when that run was repeated alone. That run is therefore not verified. The same error stopped the startup bench at ss and 125 C on commit a0bbbb0 (Corvane design notes, section 1), and its cause was not investigated.

VREF peaked at 1.30 V at ff and 125 C before it settled. No row bounds the peak, and READY was low while VREF was outside its band, so only a load that uses VREF before READY sees it.

The sigma of 300 samples (section 7) is larger, so the target was run once more with OFFSET_MV=1.488, 3 times the worst of those sigmas, on the same commit. It took 10.9 min. All eight runs finished, every case started, and READY never rose early. The run at ff, PTAT 15 and +1.488 mV, next to the one that failed, settled by 7.86 us. The following table gives the slowest settling and the highest VREF peak of each corner over its four runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset
     - Settled by
     - VREF peak
   * - ss_n40C_1v62
     - -1.488 mV
     - 13.08 us
     - 0.847 V
   * - ss_n40C_1v62
     - +1.488 mV
     - 12.58 us
     - 0.847 V
   * - ff_125C_1v98
     - -1.488 mV
     - 7.78 us
     - 1.303 V
   * - ff_125C_1v98
     - +1.488 mV
     - 7.86 us
     - 1.302 V

In these runs the post-script output was also read case by case. The highest peak of every run followed the dip to 1.0 V, at 0.845 to 0.847 V at ss and 1.300 to 1.303 V at ff, and the fast ramp alone reached 1.18 to 1.22 V at ff.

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

Every row judged there was met, on commit bcfc7fa. The table gives the worst figure of each corner over the three PTAT codes, except VREF, which is the row's figure at PTAT 8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up
     - STARTED after PD
     - VREF, PTAT 8
     - Phase margin
     - Power-down current
   * - ff_125C_1v62
     - 14.00 us
     - 3.27 us
     - 0.5019 V
     - 65.8 deg
     - 0.0118 uA
   * - ss_n40C_1v62_rlow
     - 14.00 us
     - 3.36 us
     - 0.5202 V
     - 57.8 deg
     - 0.0072 uA
   * - ss_125C_1v62_rlow
     - 14.01 us
     - 3.36 us
     - 0.5230 V
     - 65.5 deg
     - 0.0111 uA
   * - ff_n40C_1v98_rhigh
     - 14.00 us
     - 3.57 us
     - 0.4918 V
     - 60.6 deg
     - 0.0071 uA
   * - ff_125C_1v98_rhigh
     - 14.01 us
     - 3.53 us
     - 0.4906 V
     - 68.3 deg
     - 0.0117 uA
   * - ss_n40C_1v98
     - 14.00 us
     - 3.53 us
     - 0.5125 V
     - 60.2 deg
     - 0.0063 uA

The limits are 25 us, 0.45 to 0.55 V, 50 degrees and 0.5 uA. The least phase margin, 57.8 degrees, came at ss with low resistance and -40 C, at PTAT 0. VREF before trim at PTAT 0 fell to 0.4515 V at ff with high resistance and 125 C, which no row bounds. The row vref_typical is held at the typical corner alone, and `signoff sim` judges it at whatever corner it is given, so the target sets it aside. The ss corner at -40 C with 1.62 V and high resistance is the sign-off corner ss_n40C_1v62 itself, which CI runs.

4. Line regulation at the extreme codes
=======================================

The bench benches/trimline.sp wakes the macro from power-down at the corner's supply, then steps VDD and the logic supply to 1.62, 1.80 and 1.98 V and takes VREF 58 us after each step. line_mv is the largest minus the least of the three. VREF moved by less than 1 uV over the last 10 us of every run. The following results came from commit bcfc7fa.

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
     - 0.4541 V
     - 0.4544 V
     - 0.340 mV
   * - ss_n40C_1v62
     - 0
     - 7
     - 0.5146 V
     - 0.5150 V
     - 0.385 mV
   * - ss_n40C_1v62
     - 15
     - 0
     - 0.5005 V
     - 0.5013 V
     - 0.809 mV
   * - ss_n40C_1v62
     - 15
     - 7
     - 0.5672 V
     - 0.5681 V
     - 0.916 mV
   * - ff_125C_1v98
     - 0
     - 0
     - 0.4298 V
     - 0.4310 V
     - 1.200 mV
   * - ff_125C_1v98
     - 0
     - 7
     - 0.4871 V
     - 0.4885 V
     - 1.360 mV
   * - ff_125C_1v98
     - 15
     - 0
     - 0.5078 V
     - 0.5094 V
     - 1.615 mV
   * - ff_125C_1v98
     - 15
     - 7
     - 0.5755 V
     - 0.5773 V
     - 1.830 mV

The worst, 1.83 mV at ff with both codes at their top, is well inside the 8 mV that the specification holds at the best code.

5. Second-stage current
=======================

The width of XM6, the OTA second-stage current source, was scaled by 0.75 and by 1.25 in a copy of design/corvane_ota.spice, with its drain and source areas scaled alike and each perimeter grown by twice the change in width. The wake-up bench then ran at ss_n40C_1v62 at PTAT 0, 8 and 15.

The following results came from commit ea8b7ba. The wake-up figure is set by READY, which rises on a clock edge, so it moves in steps of 1 us.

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
     - 15.00 us
     - 4.76 us
     - 0.4888 V
     - 0.823 V
   * - 0.75 times
     - 8
     - 15.00 us
     - 4.77 us
     - 0.5122 V
     - 0.827 V
   * - 0.75 times
     - 15
     - 15.00 us
     - 4.77 us
     - 0.5387 V
     - 0.830 V
   * - 1.25 times
     - 0
     - 16.00 us
     - 5.10 us
     - 0.4886 V
     - 0.819 V
   * - 1.25 times
     - 8
     - 16.00 us
     - 5.10 us
     - 0.5119 V
     - 0.823 V
   * - 1.25 times
     - 15
     - 16.00 us
     - 5.10 us
     - 0.5385 V
     - 0.827 V

Both met the 25 us of the wake-up row. For comparison, the unscaled circuit woke in 15.0 us with STARTED at 4.93 us at PTAT 0 in a `signoff sim` run of the same bench at the same corner. The larger second stage released later and the smaller one earlier. At 1.25 times, STARTED moved past a clock edge, so READY came 1 us later. Why the release moves this way was not examined.

6. READY delay
==============

The bench benches/count.sp is the wake-up bench with COUNT set by the parameter count_code. From READY rising to the end of the run, VREF must stay within 0.5% of its final value. The table gives the largest deviation in that time at COUNT 0 and 1, and the least COUNT from which every higher COUNT up to 8 stays in the band, on commit ff54417.

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT code
     - COUNT 0
     - COUNT 1
     - Least safe COUNT
   * - ss_n40C_1v62
     - 0
     - 7.01%
     - 6.15%
     - 3
   * - ss_n40C_1v62
     - 8
     - 10.17%
     - 4.53%
     - 3
   * - ss_n40C_1v62
     - 15
     - 16.09%
     - 2.72%
     - 3
   * - ff_125C_1v98
     - 0
     - 10.46%
     - 2.28%
     - 2
   * - ff_125C_1v98
     - 8
     - 7.14%
     - 2.14%
     - 2
   * - ff_125C_1v98
     - 15
     - 4.32%
     - 1.89%
     - 2

Neither COUNT 0 nor COUNT 1 is safe at either corner. At ss, COUNT 2 left VREF 0.97% to 1.17% away from its final value, and COUNT 3 left at most 0.36% (PTAT 0). The least safe COUNT is 3 at ss and -40 C on this circuit, and the default of 8 keeps 5 us of margin there. The typical corner and the crossing corners were not run.

7. Mismatch, 300 samples
========================

`make mismatch300` woke 300 mismatch samples from power-down at each corner on commit ea8b7ba, and every sample started. The following table gives the sigma of VREF before trim, which equals that recorded for commit f5167b9 (Corvane, section 3), and the sigma and range of the tap offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF sigma
     - Tap offset sigma
     - Tap offset range
   * - tt_027C_1v80
     - 3.71 mV
     - 0.476 mV
     - -1.90 to +0.91 mV
   * - ss_n40C_1v62
     - 3.86 mV
     - 0.442 mV
     - -1.59 to +0.97 mV
   * - ff_125C_1v98
     - 3.55 mV
     - 0.496 mV
     - -2.47 to +0.47 mV

The tap offset sigma of 300 samples is about a fifth larger than that of 30 samples. The ranges lean towards negative values, which points to a systematic offset of the OTA, and the forced offsets of section 2 add to it.
