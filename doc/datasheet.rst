=========================================
Corvane 0.5 V reference macro, datasheet
=========================================

1. Description
==============

Corvane is a 0.5 V reference hard macro for a SKY130 power-management chip. It feeds the buck and LDO error amplifiers and the supervisors, and it is parked in power-down between bursts. The circuit is an all-MOS current-mode bandgap. Weak-inversion nfet_01v8 devices at an area ratio of 8:1 replace the junctions, three matched pfet_01v8 mirrors (MP1, MP2, MP3) share one gate line VG, and res_high_po unit resistors sum a PTAT and a CTAT current into the output string. A two-stage Miller OTA holds the split-string taps TAPA and TAPB equal, so VA equals VB and

.. math::

   V_{REF} = R_2 \left( \frac{V_{GS}(MN1)}{R_1} + \frac{n V_T \ln 8}{R_0} \right)

The first term falls with temperature and the second rises. R0 carries the 4-bit PTAT trim, which sets the slope, and R2 carries the 3-bit output trim, which sets the value. Every resistor is a whole number of one res_high_po unit (1.41 by 29 um, about 7 kohm) or a parallel group of it, so the resistor TC and its corner spread cancel in VREF.

A start-up block senses the mirror current and, until it is released, injects current into TAPA, boosts the OTA's second stage and pulls VG down. A hysteretic inverter releases it and raises STARTED. The power-down stage pulls VG to VDD, holds the OTA's output device off, cuts the OTA bias and the injection, clears STARTED and grounds VREF while PD is high. A SystemVerilog sequencer, clocked at 1 MHz, raises READY COUNT cycles after PD is low and STARTED has been synchronised.

The blocks are connected as follows.

.. code-block:: text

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

The OTA's pMOS input pair sits in an n-well tied to its common source and feeds a folded-cascode first stage. Its output stage is a pMOS device from VDD, so VG follows VDD above the loop crossover and VREF rejects supply ripple there.

2. Pins
=======

The analog top level is the subcircuit corvane in design/corvane.spice, and the sequencer is rtl/corvane_seq.sv. Logic pins swing between VSS and the logic supply, which equals VDD at every corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - PD
     - in
     - power-down, high is off, asynchronous
   * - PTAT[3:0]
     - in
     - PTAT trim code, static while PD is low, 8 out of reset
   * - TRIM[2:0]
     - in
     - output trim code, static while PD is low, 4 out of reset
   * - VREF
     - out
     - 0.5 V for gates, at most 2 pF and no DC load, 0 V in power-down
   * - STARTED
     - out
     - start-up detector released, low in power-down and below the detector's lower threshold
   * - CLK
     - in
     - 1 MHz sequencer clock
   * - COUNT[3:0]
     - in
     - READY delay in clock cycles after the synchronised STARTED
   * - READY
     - out
     - VREF valid, low while PD is high or STARTED is low

3. Operation
============

3.1 Power-on and PD
-------------------

PD must be held high by a power-on reset that uses neither VREF nor READY, and released only once VDD is at least 1.62 V. READY carries its meaning only while VDD is in range. The trim codes must be set before PD falls and held while it is low. PD may rise at any time. VREF then falls to half its value in 8 to 9 ns into 2 pF (model bench, section 7), and STARTED and READY fall at once.

3.2 Wake-up and READY
---------------------

When PD falls, the start-up block turns the mirrors on through the OTA. STARTED rises about 1.2 to 1.8 us later, and it can fall once for about 0.14 us a little over a microsecond after its first rise, while VREF sags after the release. The sequencer clears on PD high or STARTED low, and READY rises on exactly the rising CLK edge 3 + COUNT after the last rise of STARTED. COUNT = 0 is legal, but VREF may then still be settling when READY rises. The least COUNT that kept VREF within 0.5% of its final value from READY on was 3 at ss and -40 C and 1 at ff and 125 C (`make count` on commit 98e71cf, which holds this circuit, Corvane long runs, section 8). COUNT must therefore be at least 3 where VREF is to be within 0.5% when READY rises. The default of 8 gives the wake-up of section 4.1.

3.3 Trim
--------

R0 is 5.5 units fixed in series with 1, 1/2, 1/4 and 1/8 of a unit, each shorted by its PTAT bit, so a higher PTAT code gives a lower R0 and a more positive slope. The R2 tap is 13 1/8 units above VSS at output code 0 and rises by a quarter unit a code, out of 14 7/8 units. The table gives both trim tables in resistor units.

.. list-table::
   :header-rows: 1

   * - Code
     - R0 (units)
     - R2 tap (units)
   * - 0
     - 7.375
     - 13.125
   * - 1
     - 7.250
     - 13.375
   * - 2
     - 7.125
     - 13.625
   * - 3
     - 7.000
     - 13.875
   * - 4
     - 6.875
     - 14.125
   * - 5
     - 6.750
     - 14.375
   * - 6
     - 6.625
     - 14.625
   * - 7
     - 6.500
     - 14.875
   * - 8 to 15
     - 6.375 to 5.500 in steps of 0.125
     - (3 bits only)

The best codes are found per part. At the three corners the trim search of the CI run of commit 052f629 chose the codes below, the PTAT code by the least box TC from -40 to 125 C and the output code as the one nearest 0.5 V at 20 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT code
     - Output code
     - VREF at 20 C
   * - tt, 27 C, 1.80 V
     - 9
     - 4
     - 0.5032 V
   * - ss, -40 C, 1.62 V
     - 10
     - 3
     - 0.5045 V
   * - ff, 125 C, 1.98 V
     - 8
     - 5
     - 0.5027 V

VREF after trim at these codes is shown below, solid at the corner supply and dashed at the other two supplies.

.. image:: vref_trimmed.png

One output step is 8.1 to 9.7 mV over every code, temperature and corner in the model, and the PTAT trim moves the end-to-end slope by about 10 uV/C a code.

The model gives VREF at all 128 codes across temperature in Corvane trim linearity of the model (`make linearity`).

4. Electrical characteristics
=============================

4.1 Main figures
----------------

Unless noted, the figures below come from the CI run of commit 052f629 on 2026-12-23, with the core and the OTA extracted (capacitance only) and the start-up block and the power-down stage as schematic, VREF loaded with 2 pF. The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistance and capacitance, and ff at 1.98 V and 125 C with low. Rows held at the best trim code run the trim search of section 3.3. Rows that follow the bias current run at PTAT codes 0, 8 and 15, and the minimum and maximum are taken over the codes and corners. The source column says whether the figure comes from the extracted core and OTA, from the schematic alone, or from the model.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 8 18

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Unit
     - Source
   * - VREF before trim, PTAT 8, output 4
     - 0.4957
     - 0.4990
     - 0.5089
     - 0.450 to 0.550 (0.495 to 0.505 at tt)
     - V
     - extracted
   * - VREF after trim, 20 C
     - 0.5027
     - 0.5032
     - 0.5045
     -
     - V
     - extracted
   * - TC after trim, box method, -40 to 125 C, worst of three supplies
     - 30.2
     - 30.2
     - 36.3
     - at most 100 (50 stretch)
     - ppm/C
     - extracted
   * - Line regulation, 1.62 to 1.98 V, worst of three temperatures
     - 0.44
     - 0.49
     - 0.54
     - at most 8
     - mV
     - extracted
   * - VREF mismatch sigma before trim, 30 fixed seeds at tt
     -
     - 4.34
     -
     - at most 5
     - mV
     - extracted
   * - Supply current, 1.8 V, 27 C, tt
     - 33.8
     - 34.7
     - 35.8
     - at most 40
     - uA
     - extracted
   * - Power-down current, entered from a running state or held from time zero
     - 0.0001
     - 0.18
     - 0.24
     - at most 0.5
     - uA
     - extracted
   * - Wake-up, PD falling to VREF within 0.5% with READY high, COUNT 8
     - 13.0
     - 14.0
     - 14.0
     - at most 25
     - us
     - extracted
   * - STARTED after PD falls, first rise
     - 1.24
     - 1.51
     - 1.79
     -
     - us
     - extracted
   * - Start-up to VREF within 0.5%, -40 and 125 C, five cases each
     - 1.9
     - 10.4
     - 12.7
     - at most 20
     - us
     - extracted
   * - Loop phase margin
     - 66.1
     - 68.7
     - 70.2
     - at least 50
     - deg
     - extracted
   * - Loop crossover
     - 152
     - 161
     - 171
     -
     - kHz
     - extracted
   * - PSRR, least from 10 Hz to 10 MHz
     - 10.5
     - 12.3
     - 13.5
     - at least 0 (project row)
     - dB
     - extracted
   * - Output noise, 10 Hz to 100 kHz
     - 124
     - 130
     - 139
     - at most 100 (stretch, missed)
     - uVrms
     - extracted
   * - Model against transistors, VREF across temperature
     - 0.69
     - 0.69
     - 0.86
     - at most 2
     - mV
     - model
   * - Wiring capacitance on TAPA or TAPB
     -
     - 0.149
     -
     - at most 0.5 (project row)
     - pF
     - extracted

The typical column is tt at PTAT 8 where the row runs at several codes. The start-up typical is the fast ramp from zero at tt and -40 C. The wake-up is dominated by the count, because READY rises 3 + COUNT cycles after the last rise of STARTED.

4.2 Mismatch
------------

VREF before trim spreads with a sigma of 4.34 mV over the 30 fixed-seed samples at tt of the CI run, against the limit of 5 mV. In the long runs of Corvane long runs, section 9 (commit 0ce4a5c, which holds this circuit), 300 samples gave 4.28 mV at tt and 4.75 mV at ss with the core and the OTA extracted. The table gives the spread of each source alone at tt, on the schematic, where the whole macro gave 4.09 mV.

.. list-table::
   :header-rows: 1

   * - Source
     - Sigma at VREF
     - Share of the variance
   * - OTA
     - 3.50 mV
     - 73 %
   * - Mirrors MP1 to MP3
     - 1.90 mV
     - 22 %
   * - R1 strings
     - 1.72 mV
     - 18 %
   * - Weak-inversion pair
     - 0.75 mV
     - 3 %
   * - R2 and its taps
     - 0.45 mV
     - 1 %
   * - R0 and its switches
     - 0.30 mV
     - 0.5 %
   * - Start-up and power-down stage
     - below 0.001 mV
     - 0 %

The shares add up to about 118 %, and the cause of the excess was not examined. The output trim reaches about 35 mV below and 27 mV above the reset code 4, against a 3-sigma spread of about 14 mV at ss.

4.3 Every figure of the sign-off run
------------------------------------

Every figure that the rows of the specification judged in the CI run of commit 052f629, at each corner and code, is listed in Corvane electrical characteristics, which doc/characteristics.tcl generated from that run.

5. Start-up, wake-up and power-down
===================================

The wake-up at tt and PTAT 8 with COUNT = 8, from the wake-up bench of the CI run of commit 052f629, is shown below.

.. image:: wakeup.png

STARTED rose 1.24 us (ff), 1.51 us (tt) and 1.79 us (ss) after PD fell, with VREF then at 0.51 to 0.60 (ff), 0.59 to 0.67 (tt) and 0.62 to 0.68 (ss) of its final value over PTAT 0, 8 and 15. STARTED then fell once for about 0.14 us, and READY came 13.0 to 14.0 us after PD, one or two cycles later than the first rise of STARTED and the count give. The VREF peak in the wake-up stayed at or below 0.541 V. The OTA tail kept 0.185 V of source-drain voltage at ss, -40 C and PTAT 15, the least of the run.

The start-up bench runs five cases at -40 and 125 C at each corner: a fast ramp from zero, a dip of VDD to 1.0 V with PD low, a PD pulse of 3 us, a fall to 0.3 V and back with PD high (residual charge) and a 1 ms ramp. The table gives the time from each event to VREF within 0.5% of its final value, and the VREF peak. In every case at every corner READY stayed low whenever VDD was in range and VREF was outside 0.5%.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Fast ramp
     - Dip to 1.0 V
     - PD pulse
     - Residual
     - 1 ms ramp
     - Largest VREF peak
   * - tt, -40 C
     - 10.4 us
     - 2.8 us
     - 5.7 us
     - 5.6 us
     - 7.0 us
     - 0.974 V (PD pulse)
   * - tt, 125 C
     - 10.1 us
     - 3.1 us
     - 4.9 us
     - 7.0 us
     - 8.9 us
     - 0.807 V (dip)
   * - ss, -40 C
     - 12.7 us
     - 3.2 us
     - 5.1 us
     - 6.7 us
     - 7.5 us
     - 0.824 V (PD pulse)
   * - ss, 125 C
     - 12.2 us
     - 4.6 us
     - 6.9 us
     - 9.6 us
     - 10.6 us
     - 0.736 V (dip)
   * - ff, -40 C
     - 9.0 us
     - 2.1 us
     - 4.5 us
     - 4.9 us
     - 6.2 us
     - 1.078 V (PD pulse)
   * - ff, 125 C
     - 8.5 us
     - 1.9 us
     - 3.7 us
     - 7.6 us
     - 7.3 us
     - 0.842 V (dip)

A load on VREF must therefore tolerate up to 1.1 V for a few microseconds while READY is low, after a short PD pulse when cold and after a brown-out when hot. In power-down VREF is held at VSS, and the macro draws at most 0.24 uA at ff, 125 C and 1.98 V.

6. Stability, supply rejection and noise
========================================

6.1 Loop
--------

Stability is shown by Tian's method with voltage and current injection at the OTA output, every core node and the VG line intact.

.. image:: loop.png

The margin is 66.1 to 70.2 degrees over PTAT 0, 8 and 15 and the three corners, the least at ss and PTAT 0, with the crossover at 152 to 171 kHz (the CI run of commit 052f629).

6.2 Supply rejection
--------------------

The PSRR bench takes VREF against a 1 V AC signal on VDD with the 2 pF load. The table gives the rejection at PTAT 8.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - At the crossover
     - Least, 10 Hz to 10 MHz
   * - tt
     - 56.8 dB
     - 17.9 dB
     - 23.6 dB
     - 14.5 dB
     - 12.3 dB
   * - ss
     - 46.3 dB
     - 16.3 dB
     - 21.8 dB
     - 12.7 dB
     - 10.6 dB
   * - ff
     - 58.5 dB
     - 19.0 dB
     - 24.3 dB
     - 15.6 dB
     - 13.3 dB

The least rejection lies near 300 kHz, above the loop crossover, where the loop gives little help and the rejection rests on how closely VG follows VDD through the OTA's pMOS output stage.

.. image:: psrr.png

6.3 Noise
---------

The output noise from 10 Hz to 100 kHz is 130 uVrms at tt, 124 uVrms at ss and 139 uVrms at ff, from .noise of the analog macro with the 2 pF load (the CI run of commit 052f629). It misses the stretch row of 100 uVrms. The density is about 4 uV/sqrt(Hz) at 10 Hz, falling to about 0.4 uV/sqrt(Hz) above 10 kHz. The noise bench ranks devices of the OTA first among its per-device contributions, and the design notes (section 3) give the split of an earlier run.

.. image:: noise.png

7. Real-number model
====================

model/corvane_model.sv is a real-number SystemVerilog model of the macro. It evaluates

.. math::

   V_{REF} = R_2(\mathrm{TRIM}) \left( \frac{V_{GS}(T)}{R_1} + \frac{n(T) V_T \ln 8}{R_0(\mathrm{PTAT})} \right) \left(1 + k_{line} (V_{DD} - V_{DD,fit}) \right)

with R1 = 21 units, R0 and R2 from the tables of section 3.3, and VGS and n as parabolas in temperature about 27 C. PD grounds VREF with one time constant, and a start-up of two poles raises STARTED at the transistor delay with VREF at the transistor release level, and settles VREF into 0.5% at the transistor settling time.

The model bench fits these parameters at each corner from operating points of the whole macro (PTAT codes 0 and 15 at -40, 45 and 125 C, and code 8 at 27 C on three supplies) and a transistor wake-up, runs the model in Icarus, and compares it with transistor points that the fit did not use: -40 to 125 C at the best codes, and at PTAT codes 0 and 15 with output code 4. The table gives the fitted parameters and the worst difference in the CI run of commit 052f629.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - VGS at 27 C (V)
     - 0.42313
     - 0.43484
     - 0.41332
   * - VGS slope (mV/K)
     - -1.0423
     - -1.0632
     - -1.0166
   * - VGS curvature (uV/K2)
     - 0.168
     - 0.198
     - 0.164
   * - n at 27 C
     - 1.7969
     - 1.7800
     - 1.8100
   * - n slope (ppm/K of n)
     - -221
     - -164
     - -266
   * - n curvature (ppm/K2 of n)
     - 1.45
     - 1.18
     - 1.59
   * - Line term (ppm/V)
     - 2127
     - 1975
     - 2160
   * - Fit supply (V)
     - 1.80
     - 1.62
     - 1.98
   * - Best codes, PTAT and output
     - 9, 4
     - 10, 3
     - 8, 5
   * - STARTED, first and last rise (us)
     - 1.505, 2.986
     - 1.773, 2.855
     - 1.230, 2.661
   * - VREF over final at the last rise
     - 0.576
     - 0.630
     - 0.550
   * - Settling, last rise to 0.5% (us)
     - 3.947
     - 4.945
     - 4.345
   * - Discharge time constant (ns)
     - 11.1
     - 12.4
     - 12.6
   * - Worst difference from the transistors (mV)
     - 0.689
     - 0.690
     - 0.859

The best codes of the model equal those of the transistor trim search at every corner. The fitted n of about 1.8 is larger than the slope factor of the weak-inversion pair alone, because the fit puts into it every term of the circuit that changes with the PTAT code. Those terms were not separated.

A planted fault crosses PTAT[3] and PTAT[2] at the core. It leaves the fit points at codes 0 and 15 untouched, so the fit follows the transistors there, but the model then misses VREF at the best codes by 20.6 to 21.3 mV over the three corners (faults check of the CI run of commit 052f629).

8. Sequencer
============

The sequencer is a two-flop synchroniser of STARTED, a 4-bit counter and the READY register, all cleared asynchronously while PD is high or STARTED is low and released on CLK. Its checks are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Method
     - Result in the CI run of commit 052f629
   * - Self-checking testbench, failed checks (limit 0)
     - Icarus, the RTL around the model with the wake-up figures of table 7 at tt, ss and ff; READY on exactly edge 3 + COUNT after STARTED at every COUNT, READY low while PD is high or STARTED low, VREF within 0.5% while READY is high from COUNT 3 up, a PD pulse shorter than the count, a re-enable from half VREF, and a brown-out during a count and with READY high
     - 0 of 76 197 checks
   * - Reset test, unknown outputs (limit 0)
     - Icarus, the RTL alone from PD high and from PD and STARTED both low at time zero, every input driven
     - 0 in 451 samples
   * - Routing violations (limit 0)
     - stock OpenROAD flow on sky130hd, CORNERS = slow fast, 5% derate, 1 MHz
     - 0
   * - Worst setup slack (limit 0 ns)
     - as above, both corners; the worst check is the 200 ns bound on the asynchronous clear from PD and STARTED, and register-to-register paths have about 797 ns
     - 199.458 ns
   * - Worst hold slack (limit 0 ns)
     - as above, on the synchroniser at the fast corner
     - 0.203 ns

Two planted faults guard these checks. The counter compared with COUNT - 1 raises READY one edge early and fails the testbench, and a clear on PD alone leaves READY unknown after a start with PD and STARTED low and fails the reset test. In the faults check of the same run they gave 398 failed checks and 75 unknown samples.

9. Layout
=========

The core and the OTA are drawn in Magic by the scripts layout/corvane_core.tcl and layout/corvane_ota.tcl from the kit's device generators. The core places the mirrors as 9 fingers in the pattern A B C C A B B C A, the weak-inversion pair as a 3 by 3 array of equal units with MN1 in the centre, and the resistors as one array of interleaved unit columns with a dummy unit at each end. The OTA's input pair is an interdigitated A B B A array in one n-well tied to its common source.

The table gives the size of each drawn cell and the rows of its own analog configuration, which the CI run of commit 052f629 passed with zero DRC errors in the kit's KLayout deck and Magic's full rules and an LVS match by netgen.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Own rows
   * - corvane_core
     - 223.3 by 191.7 um
     - 42 808 um2
     - VREF of the core alone where TAPA equals TAPB, 0.497 to 0.510 V (limit 0.45 to 0.55 V). Centroid offsets of MN1 against MN2 and between the mirror branches, 0 um as placed (limit 0.5 um)
   * - corvane_ota
     - 152.1 by 280.6 um
     - 42 664 um2
     - open-loop DC gain into 13 pF, 98.3 to 100.5 dB (limit at least 60 dB)

The two drawn cells cover 85 472 um2. The start-up block, the power-down stage and the sequencer are not drawn with them, and no top-level floorplan exists.

.. image:: corvane_core.png

.. image:: corvane_ota.png

10. What was not verified
=========================

The following were not run, or were run only in part, on this revision.

* The start-up block and the power-down stage are not drawn. They are simulated as schematic, and the wires between the blocks carry estimated loads.
* Extraction is capacitance only. Wire resistance and inductance are not extracted.
* Mismatch is judged on 30 fixed-seed samples at tt in CI. The 300-sample runs of section 4.2 are long runs outside CI, and the contribution of each source was found on the schematic only.
* The output noise stretch row is missed at 124 to 139 uVrms against 100 uVrms, after three recorded attempts (Corvane design notes, section 3). The noise figure comes from .noise on the analog macro alone, so the clocked sequencer's noise is not included.
* The VREF peak above 0.75 V after a 3 us PD pulse at -40 C and after a dip of VDD to 1.0 V at 125 C was not mended, and the cause of the PD-pulse case was not analysed. READY is low while either peak lasts.
* The operating points of the loop, PSRR and power-down benches converge only through ngspice's transient fallback.
* In the trim bench of the CI run of commit 052f629, VREF at ss, 1.80 V and 40 C lies about 0.9 mV below the curve through its neighbours (the dip in the dashed ss curve of the trim plot in section 3.3). Its cause was not examined, and the TC at that supply is taken with it.
* The crossing corners of the long runs (slow and cold, fast and hot at low supply, resistors against transistors) were run on the circuit of commit 98e71cf for the start-up offsets, crossings, trim lines, slew and count targets (Corvane long runs, section 8), not in CI.
* The model is compared with the transistors on VREF across temperature at the corner supply. Its line term is fitted at 27 C alone, and its start-up is two poles fitted to one transistor wake-up at PTAT 8, which does not reproduce the STARTED glitch or the VREF peaks of section 5.
* The sequencer's GDS from the stock flow was not checked by DRC or LVS, its tie cell was not given the placement padding that the kit's npc.2 rule can need, and both of its timing corners were read with the flow's one SPEF at nominal RC. The asynchronous clear is timed against a 200 ns bound from PD and STARTED.
* Ageing, electromigration, ESD, latch-up and the shifted thresholds of later radiation work were not examined.
