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

PD must be held high by a power-on reset that uses neither VREF nor READY, and released only once VDD is at least 1.62 V. READY carries its meaning only while VDD is in range. The trim codes must be set before PD falls and held while it is low. PD may rise at any time. VREF then falls to half its value in about 8 ns into 2 pF, and STARTED and READY fall at once.

3.2 Wake-up and READY
---------------------

When PD falls, the start-up block turns the mirrors on through the OTA. STARTED rises about 1.2 to 1.8 us later, and it can fall once for about 0.14 us a little over a microsecond after its first rise, while VREF sags after the release. The sequencer clears on PD high or STARTED low, and READY rises on exactly the rising CLK edge 3 + COUNT after the last rise of STARTED. COUNT = 0 is legal, but VREF may then still be settling when READY rises. The least COUNT that kept VREF within 0.5% of its final value from READY on was 3 at ss and -40 C and 1 at ff and 125 C (`make count`, Corvane long runs, section 8), so COUNT must be at least 3. The default of 8 gives the wake-up of table 4.1.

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

The best codes are found per part. At the three corners the trim search of CI_RUN chose the codes below, the PTAT code by the least box TC from -40 to 125 C and the output code as the one nearest 0.5 V at 20 C.

TRIM_TABLE

The model gives VREF at all 128 codes across temperature in Corvane trim linearity of the model (`make linearity`).

4. Electrical characteristics
=============================

4.1 Main figures
----------------

Unless noted, the figures below come from CI_RUN, with the core and the OTA extracted (capacitance only) and the start-up block and the power-down stage as schematic, VREF loaded with 2 pF. The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistance and capacitance, and ff at 1.98 V and 125 C with low. Rows held at the best trim code run the trim search of section 3.3. Rows that follow the bias current run at PTAT codes 0, 8 and 15, and the minimum and maximum are taken over the codes and corners. The source column says whether the figure comes from the extracted core and OTA, from the schematic alone, or from the model.

MAIN_TABLE

4.2 Every figure of the sign-off run
------------------------------------

The table below was generated from the figures of CI_RUN.

.. include:: characteristics.rst

5. Start-up, wake-up and power-down
===================================

The wake-up at tt and PTAT 8 with COUNT = 8 is shown below. VREF settles about 6.4 to 7.8 us after PD falls, and READY rises 13 to 14 us after it.

.. image:: wakeup.png

WAKEUP_TEXT

6. Stability, supply rejection and noise
========================================

6.1 Loop
--------

Stability is shown by Tian's method with voltage and current injection at the OTA output, every core node and the VG line intact.

.. image:: loop.png

LOOP_TEXT

6.2 Supply rejection
--------------------

The PSRR bench takes VREF against a 1 V AC signal on VDD with the 2 pF load. The table gives the rejection at PTAT 8.

PSRR_TABLE

.. image:: psrr.png

6.3 Noise
---------

NOISE_TEXT

.. image:: noise.png

7. Real-number model
====================

model/corvane_model.sv is a real-number SystemVerilog model of the macro. It evaluates

.. math::

   V_{REF} = R_2(\mathrm{TRIM}) \left( \frac{V_{GS}(T)}{R_1} + \frac{n(T) V_T \ln 8}{R_0(\mathrm{PTAT})} \right) \left(1 + k_{line} (V_{DD} - V_{DD,fit}) \right)

with R1 = 21 units, R0 and R2 from the tables of section 3.3, and VGS and n as parabolas in temperature about 27 C. PD grounds VREF with one time constant, and a start-up of two poles raises STARTED at the transistor delay with VREF at the transistor release level, and settles VREF into 0.5% at the transistor settling time.

The model bench fits these parameters at each corner from operating points of the whole macro (PTAT codes 0 and 15 at -40, 45 and 125 C, and code 8 at 27 C on three supplies) and a transistor wake-up, runs the model in Icarus, and compares it with transistor points that the fit did not use: -40 to 125 C at the best codes, and at PTAT codes 0 and 15 with output code 4. The table gives the fitted parameters and the worst difference of CI_RUN.

MODEL_TABLE

The planted fault that crosses PTAT[3] and PTAT[2] at the core leaves the fit points at codes 0 and 15 untouched and moves VREF at the best code by about 21 mV at tt, which the model row catches.

8. Sequencer
============

The sequencer is a two-flop synchroniser of STARTED, a 4-bit counter and the READY register, all cleared asynchronously while PD is high or STARTED is low and released on CLK. Its checks are listed below.

SEQUENCER_TABLE

9. Layout
=========

The core and the OTA are drawn in Magic by the scripts layout/corvane_core.tcl and layout/corvane_ota.tcl from the kit's device generators. The core places the mirrors as 9 fingers in the pattern A B C C A B B C A, the weak-inversion pair as a 3 by 3 array of equal units with MN1 in the centre, and the resistors as one array of interleaved unit columns with a dummy unit at each end. The OTA's input pair is an interdigitated A B B A array in one n-well tied to its common source.

LAYOUT_TABLE

.. image:: corvane_core.png

.. image:: corvane_ota.png

10. What was not verified
=========================

NOT_VERIFIED
