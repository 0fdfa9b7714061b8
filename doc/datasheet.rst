=========================================
Corvane 0.5 V reference macro, datasheet
=========================================

1. Description
==============

Corvane is a 0.5 V reference hard macro for a SKY130 power-management chip. It feeds the buck and LDO error amplifiers and the supervisors, and it is parked in power-down between bursts. The circuit is an all-MOS current-mode bandgap. Weak-inversion nfet_01v8 devices at an area ratio of 8:1 replace the junctions, three matched pfet_01v8 mirrors (MP1, MP2, MP3) share one gate line VG, and res_high_po unit resistors sum a PTAT and a CTAT current into the output string. A two-stage Miller OTA holds the split-string taps TAPA and TAPB equal, so VA equals VB and the core's output tap VRAW is

.. math::

   V_{RAW} = R_2 \left( \frac{V_{GS}(MN1)}{R_1} + \frac{n V_T \ln 8}{R_0} \right)

The first term falls with temperature and the second rises. R0 carries the 4-bit PTAT trim, which sets the slope, and R2 carries the 3-bit output trim, which sets the value. Every resistor is a whole number of one res_high_po unit (1.41 by 29 um, about 7 kohm) or a parallel group of it, so the resistor TC and its corner spread cancel in VRAW.

VRAW reaches the pin VREF through the output filter. RF is 84 units of res_high_po (0.35 by 100 um) in series, and CF is four MIM units of 29.5 by 29.5 um to VSS. At tt the filter leaf's bench of the CI run of commit 1860744 gives RF as 8.44 Mohm and CF with the 2 pF load and the wiring as 9.50 pF. A minimum-size nMOS bypass (W = 0.42 um, L = 0.15 um) across RF is driven by a NAND of FILTER and the power-down stage's awake signal, so the bypass conducts unless FILTER is high and the macro is awake. Every wake-up and every power-down therefore passes through the bypass, and CF is on VREF in both output modes. With the bypass open, VREF follows VRAW through RF (CF + 2 pF), 80.17 us at tt.

A start-up block senses the mirror current on a sixth of a core branch. While the core current is low it sinks VG, and it kicks the OTA's sink line towards its level until a replica of the line's own diode shows the line there. Once a current detector has seen the core current, the block holds the core near three quarters of its current with TAPA and TAPB shorted and S1, the gate of the OTA's output device, set from the sensed current. Before that a weak pull-up holds S1. A timer of about 2.5 us lets the core's diode node and the OTA tail settle, and then the block hands the core over to the OTA and raises STARTED, once per wake-up. After the release the detector's falling threshold is raised to about 0.4 of the final sense current, so the core cannot rest in its dead zone with STARTED high. The power-down stage pulls VG and S1 to VDD, cuts the OTA bias and clamps its bias lines, clears STARTED and grounds VRAW while PD is high, and VREF empties into VRAW through the bypass. The clamp sits on VRAW rather than on VREF because its leakage at 125 C would otherwise flow through RF and pull the filtered output down. The undervoltage lockout does the same, except for the bias cut, whenever VDD is below about one mirror VSG, so a brown-out dip ends as a wake-up. A SystemVerilog sequencer, clocked at 1 MHz, raises READY COUNT cycles after PD is low and STARTED has been synchronised, and, while its mode input LOWNOISE is high, raises FILTER 8 cycles after READY.

The blocks are connected as follows.

.. code-block:: text

                VDD
       +---------+---------+-------------------+
       |         |         |                   |
     [MP1]     [MP2]     [MP3]  <--- VG ---+---[corvane_startup]--> STARTED --+
       |         |         |               |     (sense, VG sink, sink-    |
      VA        VB        R2 string        |      line kick, until the     |
   MN1 || R1A  R0+MN2||R1B  |  tap select  |      timer ends: taps shorted |
       |         |          |              |      and S1 set from sense)   v
     TAPA      TAPB         +--> VRAW      |                      [corvane_seq] --> READY
       |         |               |         |         LOWNOISE -->  CLK, COUNT[3:0]
       +--> [corvane_ota] -------|-- OUT --+                               |
            folded cascode,      |                                         | FILTER
            pMOS output from VDD v                                         |
                          [corvane_filter] <-------------------------------+
                           RF from VRAW to VREF, CF to VSS,
                           nMOS bypass across RF  -----------------> VREF
                 ^               ^
                 |               | awake
     PD --> [corvane_pd]: undervoltage lockout, VG pull-up, S1 held at VDD,
                          VRAW pull-down, bias cut and bias-line clamps

The OTA's pMOS input pair sits in an n-well tied to its common source and feeds a folded-cascode first stage. Its output stage is a pMOS device from VDD, so VG follows VDD above the loop crossover and VRAW rejects supply ripple there. RF is drawn over the substrate inside a VSS ring, away from any n-well at VDD, because coupling from such a well would limit the rejection of the filtered output.

2. Pins
=======

The analog top level is the subcircuit corvane in design/corvane.spice, drawn as the top cell corvane with its pins on third metal at the top edge (section 10), and the sequencer is rtl/corvane_seq.sv. The sequencer's FILTER output drives the macro's FILTER pin. Logic pins swing between VSS and the logic supply, which equals VDD at every corner. The table lists the macro's pins first and then the sequencer's.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 64

   * - Pin
     - Block
     - Direction
     - Description
   * - VDD, VSS
     - macro
     - supply
     - 1.62 to 1.98 V
   * - PD
     - macro
     - in
     - power-down, high is off, asynchronous
   * - FILTER
     - macro
     - in
     - opens the bypass across RF while high with the macro awake, driven by the sequencer's FILTER
   * - PTAT[3:0]
     - macro
     - in
     - PTAT trim code, static while PD is low, 8 out of reset
   * - TRIM[2:0]
     - macro
     - in
     - output trim code, static while PD is low, 4 out of reset
   * - VREF
     - macro
     - out
     - 0.5 V for gates, at most 2 pF and no DC load, 0 V in power-down, RF in series in the filtered mode
   * - STARTED
     - macro
     - out
     - start-up released, rises once per wake-up, low in power-down, under the lockout and when the core current falls below about 0.4 of its final value
   * - CLK
     - sequencer
     - in
     - 1 MHz sequencer clock
   * - COUNT[3:0]
     - sequencer
     - in
     - READY delay in clock cycles after the synchronised STARTED, at least 5 for VREF settled at READY (section 3.2)
   * - LOWNOISE
     - sequencer
     - in
     - output mode, high for the filtered output, synchronised by two flops, raised only once VDD is in range (section 3.1), falls only while PD is high (section 3.4)
   * - READY
     - sequencer
     - out
     - VREF valid, low while PD is high or STARTED is low
   * - FILTER
     - sequencer
     - out
     - rises exactly 8 CLK cycles after READY while LOWNOISE is high, cleared with READY, falls after LOWNOISE falls (section 9)

3. Operation
============

3.1 Power-on and PD
-------------------

PD must be held high by a power-on reset that uses neither VREF nor READY, and released only once VDD is at least 1.62 V. READY carries its meaning only while VDD is in range. The trim codes must be set before PD falls and held while it is low. LOWNOISE must be raised only once VDD is in range, for example from a mode register that holds it low out of reset and is written after the power-on reset. If LOWNOISE is high while the supply still creeps up with PD low, the filter engages as VRAW follows the supply, and VREF then lags it by RF CF, 93.76 us at ss (section 5).

PD may rise at any time. The bypass then conducts, VRAW is pulled to VSS, and VREF empties with it, with a time constant of 59.4 to 80.5 ns in the model bench (section 8). In the mode-change bench VREF was below 5 mV 0.24 to 0.28 us after PD rose with LOWNOISE high. STARTED, READY and FILTER fall at once. The undervoltage lockout does not replace the power-on reset. It only turns a supply dip below about one mirror VSG with PD low into a wake-up.

3.2 Wake-up and READY
---------------------

When PD falls, the start-up block turns the mirrors on, regulates the core while the OTA's nodes settle and hands it over to the OTA. STARTED rises 5.87 to 6.59 us after PD falls (section 5), once per wake-up. The sequencer clears on PD high or STARTED low, and READY rises on exactly the rising CLK edge 3 + COUNT after the rise of STARTED. FILTER is still low when READY rises, so VREF is then the core tap through the bypass, loaded with CF and the 2 pF load.

COUNT = 0 is legal, but VREF may then still be settling when READY rises. With the wake-up timing that the model bench fitted at ss in the CI run of commit 1860744, VREF is within 0.5% of its final value from READY on only from COUNT 5 up, because CF now sits on the core tap during the wake-up. The sequencer testbench checks VREF from COUNT 5 up (section 9). COUNT must therefore be at least 5 where VREF is to be within 0.5% when READY rises. The transistor COUNT sweep (`make count` on commit 58bac52, COUNT 0 to 15 at PTAT 0, 8 and 15 in both modes, Corvane long runs, section 11) found the same least safe COUNT of 5 at ss and -40 C, and 2 at ff and 125 C, in both modes. The default of 8 gives the wake-up of section 4.1.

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

The best codes are found per part. At the three corners the trim search of the CI run of commit 1860744 chose the codes below, the PTAT code by the least box TC from -40 to 125 C and the output code as the one nearest 0.5 V at 20 C.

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

Every point of the trim search and of these curves is the end of a 40 us wake-up from power-down, integrated by the gear method, and must have settled in the running state. The trim benches hold FILTER low, so VREF sits on VRAW through the bypass, and the filtered output differs from these points by the DC offset of section 3.4. The ss curve at 1.80 V follows its neighbours, with VREF at 0.50480, 0.50472 and 0.50487 V at 20, 40 and 60 C.

One output step is 8.1 to 9.7 mV over every code, temperature and corner in the model fitted on commit b104b54, and the PTAT trim moves the end-to-end slope by about 10 uV/C a code.

The model gives VREF at all 128 codes across temperature in Corvane trim linearity of the model (`make linearity`).

3.4 Output modes
----------------

The sequencer input LOWNOISE selects one of two output modes. In the wide-band mode (LOWNOISE low) FILTER stays low, the bypass conducts, and VREF is the core tap VRAW with CF and the load on it. In the filtered mode (LOWNOISE high) a wake-up starts as in the wide-band mode, and READY rises with the bypass still conducting. The sequencer then raises FILTER exactly 8 CLK cycles after READY, the bypass opens, and VREF follows VRAW through RF. The filter leaf's own configuration gives RF (CF + 2 pF) as 80.17 us at tt, 93.76 us at ss and 68.44 us at ff (limit at least 64 us, a filter corner of at most 2.5 kHz). Well below the filter corner the two modes carry nearly the same noise and supply rejection.

The table gives the figures of both modes in the CI run of commit 1860744. Each mode has one column for each of tt, ss and ff, and a dash marks a figure that does not apply to that mode.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 8 8 8 10

   * - Figure
     - Wide-band, tt
     - Wide-band, ss
     - Wide-band, ff
     - Filtered, tt
     - Filtered, ss
     - Filtered, ff
     - Unit
     - Source
   * - Integrated output noise, 10 Hz to 100 kHz
     - 122.6
     - 113.6
     - 132.9
     - 42.8
     - 38.7
     - 47.7
     - uVrms
     - noise bench
   * - PSRR at 100 kHz, PTAT 8
     - 19.81
     - 18.84
     - 20.42
     - 52.57
     - 52.43
     - 52.11
     - dB
     - PSRR bench
   * - PSRR at 1 MHz, PTAT 8
     - 34.13
     - 33.70
     - 33.95
     - 72.85
     - 70.63
     - 74.90
     - dB
     - PSRR bench
   * - Least PSRR, 100 kHz to 10 MHz, worst of PTAT 0, 8 and 15
     - 17.41
     - 17.04
     - 17.53
     - 52.00
     - 51.83
     - 51.52
     - dB
     - PSRR bench
   * - Output resistance (wide-band the core tap through the bypass, filtered RF at DC)
     - 0.103
     - 0.105
     - 0.097
     - 8.44
     - 9.03
     - 7.95
     - Mohm
     - mode-change bench, filter leaf
   * - DC offset of VREF from VRAW
     - \-
     - \-
     - \-
     - 0.004
     - 0.004
     - 0.060
     - mV
     - noise bench
   * - Wake-up to VREF within 0.5% with READY high, COUNT 8, worst of PTAT 0, 8 and 15
     - 16.02
     - 17.02
     - 17.02
     - 16.02
     - 17.02
     - 17.02
     - us
     - wake-up bench
   * - FILTER after PD falls, COUNT 8
     - \-
     - \-
     - \-
     - 24.02
     - 25.02
     - 25.02
     - us
     - wake-up bench
   * - Capacitance on VREF, 2 pF load included
     - \-
     - \-
     - \-
     - 9.52
     - 10.38
     - 8.70
     - pF
     - noise bench
   * - Largest charge returned to VREF for a move of 0.1%
     - \-
     - \-
     - \-
     - 4.75
     - 5.28
     - 4.31
     - fC
     - noise bench, 0.001 VREF times the capacitance
   * - Recovery from 10 fC to within 0.1%
     - 0.66
     - 0.64
     - 0.64
     - 46.7
     - 46.2
     - 42.1
     - us
     - mode-change bench
   * - Held noise estimate, wide-band noise from 10 Hz to 10 MHz
     - \-
     - \-
     - \-
     - 182.7
     - 160.7
     - 204.8
     - uVrms
     - noise bench

The wide-band output resistance is an estimate. The wide-band recovery of the 10 fC step in the mode-change bench is taken as one pole, and its time constant of 0.84 to 1.09 us is divided by the capacitance on VREF from the noise bench. The filtered output resistance at DC is RF from the filter leaf's bench. The filtered wake-up is the same as the wide-band one because READY rises before the bypass opens. The DC offset comes from a DC sweep of the mode select in the noise bench, after a settled wake-up, and is judged against 0.25 mV.

Charge that a load returns to VREF moves it by the charge over the capacitance on VREF. In the wide-band mode the move recovers through the core tap within about a microsecond. In the filtered mode it decays through RF over tens of microseconds, so a load in that mode must return at most 0.001 VREF times the capacitance on VREF, which is the figure in the table. The mode-change bench put 10 fC onto VREF in each mode. The step was 0.98, 0.91 and 1.06 mV wide-band and 1.05, 0.97 and 1.15 mV filtered at tt, ss and ff. Filtered, the step decayed with a time constant of 81.4, 95.0 and 65.2 us, fitted from 2 to 16 us after the step, and its recovery to 0.1% is extrapolated from that fit.

When the bypass opens, CF holds the noise that VRAW carries at that instant, and that error then decays through RF. The held-noise figure is the wide-band output noise from 10 Hz to 10 MHz by .noise, an estimate of that error given apart from the charge that the bypass injects.

LOWNOISE may rise while the macro runs. It must fall only while PD is high, because on the drawn macro a fall with READY high moves VREF outside 0.5% for a short time after FILTER falls (the FILTER strap couples onto the OTA bias line NB). A rise is seen after two flops, and FILTER rises 8 cycles later. A fall clears FILTER at the next edge after the synchronised level falls. PD high or STARTED low clears FILTER asynchronously with READY. The figures that follow are those of the extracted leaves with estimated straps. The mode-change bench switched LOWNOISE on a running macro at each corner. The largest step of VREF within 2 us of the bypass opening or closing was 0.226 mV at tt, 0.179 mV at ss and 0.287 mV at ff (limit 0.5 mV), and VREF was within 0.1 uV of VRAW at the start of each opening. In the wake-up bench VREF was within 0.041 to 0.081 mV of VRAW at the start of FILTER's edge (limit 0.5 mV).

4. Electrical characteristics
=============================

4.1 Main figures
----------------

Unless noted, the figures below come from the CI run of commit 1860744, with all five leaves (core, OTA, start-up block, power-down stage and output filter) drawn and simulated as extracted (capacitance only), VREF loaded with 2 pF. Sign-off labels every row extracted. The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistance and capacitance, and ff at 1.98 V and 125 C with low. Rows held at the best trim code run the trim search of section 3.3. Rows that follow the bias current run at PTAT codes 0, 8 and 15, and the minimum and maximum are taken over the codes and corners. The source column says whether the figure comes from the five extracted leaves or from the model.

The benches set the output mode as follows. The wake-up, start-up, brown-out and shifted-threshold decks run with LOWNOISE high and the sequencer driving FILTER, and take their final value from VRAW at the end of the window, because the filtered tail of VREF outlasts it. The wide-band wake-up and the slow ramp run with LOWNOISE low. The DC benches (trim search and grid, 5 C sweep, model points, shifted points, mismatch and the top cell's VREF) hold FILTER low, so VREF sits on VRAW through the bypass. The supply and power-down benches hold FILTER high, and the loop bench holds it low.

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
     - 0.4956
     - 0.4989
     - 0.5088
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
     - 26.20
     - 30.19
     - 30.68
     - at most 100 (50 stretch)
     - ppm/C
     - extracted
   * - TC after trim from a 5 C sweep, corner supply
     - 26.23
     - 30.19
     - 30.43
     - at most 100 (project row)
     - ppm/C
     - extracted
   * - Line regulation, 1.62 to 1.98 V, worst of three temperatures
     - 0.44
     - 0.49
     - 0.54
     - at most 8
     - mV
     - extracted
   * - VREF mismatch sigma before trim, 30 fixed seeds at each of tt, ss and ff
     - 3.76
     - 4.21
     - 4.66
     - at most 5
     - mV
     - extracted
   * - Supply current, 1.8 V, 27 C, tt
     - 34.1
     - 35.1
     - 36.1
     - at most 40
     - uA
     - extracted
   * - Power-down current, mean from 20 to 45 us after entry from a running state
     - 0.0062
     - 0.0068
     - 0.0088
     - at most 0.5
     - uA
     - extracted
   * - Power-down current, held from time zero
     - 0.00010
     - 0.00012
     - 0.0043
     - at most 0.5
     - uA
     - extracted
   * - Wake-up, PD falling to VREF within 0.5% with READY high, COUNT 8, LOWNOISE high
     - 16.02
     - 16.02
     - 17.02
     - at most 25
     - us
     - extracted
   * - Wake-up as above, LOWNOISE low
     - 16.02
     - 16.02
     - 17.02
     - at most 25 (project row)
     - us
     - extracted
   * - STARTED after PD falls
     - 5.87
     - 5.88
     - 6.59
     -
     - us
     - extracted
   * - VREF minus VRAW at the start of FILTER's edge, wake-up
     - 0.041
     - 0.041
     - 0.081
     - at most 0.5 (project row)
     - mV
     - extracted
   * - Largest VREF step within 2 us of the bypass opening or closing (leaves with estimated straps; the closing step fails the 0.5 mV row on the drawn macro)
     - 0.179
     - 0.226
     - 0.287
     - at most 0.5 (project row)
     - mV
     - extracted
   * - VREF minus VRAW at DC, filtered
     - 0.004
     - 0.004
     - 0.060
     - at most 0.25 (project row)
     - mV
     - extracted
   * - Rises of STARTED, wake-up and every start-up, slow-ramp and brown-out case
     - 1
     - 1
     - 1
     - at most 1
     -
     - extracted
   * - Start-up from zero and from residual charge, to VREF within 0.5%, -40 and 125 C
     - 8.50
     - 11.06
     - 17.40
     - at most 20
     - us
     - extracted
   * - Start-up on a slow ramp from 0.8 V with PD low and LOWNOISE low, to VREF within 0.5%, -40 and 125 C
     - 0.00
     - 0.00
     - 0.00
     - at most 20
     - us
     - extracted
   * - Start-up on the slow ramp with LOWNOISE high, ss only, -40 and 125 C
     - 1000
     -
     - 1000
     - at most 20 (stretch, missed, listed)
     - us
     - extracted
   * - Recovery from a dip to 1.0 V and from a PD pulse of 3 us, to VREF within 0.5%, -40 and 125 C
     - 6.48
     - 9.02
     - 16.42
     - at most 20
     - us
     - extracted
   * - Highest VREF, wake-up
     - 0.4696
     - 0.4990
     - 0.5401
     - at most 0.6
     - V
     - extracted
   * - Highest VREF, start-up from zero or residual charge, dip and PD pulse
     - 0.4957
     - 0.5023
     - 0.5089
     - at most 0.6
     - V
     - extracted
   * - Highest VREF, slow ramp
     - 0.4965
     - 0.5027
     - 0.5095
     - at most 0.6
     - V
     - extracted
   * - Loop phase margin
     - 65.78
     - 68.43
     - 69.96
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
   * - PSRR, least from 10 Hz to 10 MHz, both modes
     - 17.04
     - 17.70
     - 18.20
     - at least 0 (project row)
     - dB
     - extracted
   * - PSRR, least from 100 kHz to 10 MHz, filtered
     - 51.52
     - 52.57
     - 53.10
     - at least 40 (project row)
     - dB
     - extracted
   * - Output noise, 10 Hz to 100 kHz, filtered
     - 38.7
     - 42.8
     - 47.7
     - at most 60 (project row), 100 (stretch)
     - uVrms
     - extracted
   * - Output noise, 10 Hz to 100 kHz, wide-band
     - 113.6
     - 122.6
     - 132.9
     - at most 100 (stretch, missed)
     - uVrms
     - extracted
   * - VREF change under shifted thresholds, 20 C, worse direction (section 7)
     - 3.293
     - 3.375
     - 3.442
     - at most 2 (missed, pending)
     - %
     - extracted
   * - TC under shifted thresholds, worse direction
     - 26.70
     - 30.66
     - 31.21
     - at most 100
     - ppm/C
     - extracted
   * - Wake-up under shifted thresholds, worse direction
     - 17.02
     - 17.02
     - 18.02
     - at most 25
     - us
     - extracted
   * - Rises of STARTED under shifted thresholds
     - 1
     - 1
     - 1
     - at most 1
     -
     - extracted
   * - Loop phase margin under shifted thresholds, worse direction
     - 67.80
     - 68.23
     - 68.23
     - at least 50
     - deg
     - extracted
   * - Model against transistors, VREF across temperature
     - 0.70
     - 0.70
     - 0.74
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

The typical column is tt at PTAT 8 where the row runs at several codes. The start-up typical is the fast ramp from zero at tt and -40 C, the slow-ramp typical is tt and -40 C, and the recovery typical is the dip at tt and -40 C. The slow ramp with LOWNOISE low reads 0.00 us because VREF is already within 0.5% when the ramp ends. With LOWNOISE high the slow ramp runs at ss only and reads 1000 us, the figure the bench prints when READY is high with VREF outside 0.5% (section 5). The wake-up is set by the count, because READY rises 3 + COUNT cycles after STARTED. In the wake-up bench PD falls with a rising CLK edge. At ss and ff STARTED rises after the sixth edge that follows, and READY comes one cycle later than at tt.

4.2 Mismatch
------------

VREF before trim spreads with a sigma of 4.21 mV at tt, 4.66 mV at ss and 3.76 mV at ff over the 30 fixed-seed samples at each corner of the CI run of commit 1860744, against the limit of 5 mV. The mismatch bench holds FILTER low, so VREF is read on VRAW through the bypass. In the long runs of Corvane long runs, section 9 (commit 0ce4a5c, whose core and OTA are those of this revision, with the previous start-up block and power-down stage and no output filter), 300 samples gave 4.28 mV at tt and 4.75 mV at ss with the core and the OTA extracted. The table gives the spread of each source alone at tt, on the schematic, where the whole macro gave 4.09 mV.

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

Every figure that the rows of the specification judged in the CI run of commit 1860744, at each corner and code, is listed in Corvane electrical characteristics, which doc/characteristics.tcl generated from that run. The wall time of each bench in that run is listed in Bench wall times.

5. Start-up, wake-up and power-down
===================================

The wake-up at tt and PTAT 8 with COUNT = 8 and LOWNOISE high, from the wake-up bench of the CI run of commit 1860744, is shown below. The plot does not draw FILTER, which rises 24.02 us after PD falls.

.. image:: wakeup.png

STARTED rose once in every run, 5.87 to 5.88 us after PD fell at tt, 6.59 us at ss and 6.22 us at ff, with VREF then at 0.73 to 0.82 (tt), 0.55 to 0.60 (ss) and 0.91 to 1.07 (ff) of its final value over PTAT 0, 8 and 15. READY rose 16.02 us after PD at tt and 17.02 us at ss and ff, at every code and in both modes, and VREF was within 0.5% of the core tap's final value before then. With LOWNOISE high FILTER rose 8 cycles after READY, 24.02 us after PD at tt and 25.02 us at ss and ff. The highest VREF of the wake-up was 0.540 V, at ff and PTAT 15, whose final value is 0.540 V as well. At ff and PTAT 0 VREF passed its final value of 0.457 V by 7%, to 0.489 V, just after STARTED rose. About 1 to 2 us after PD falls, VREF swings briefly below VSS, to -10.7 to -11.2 mV. The OTA tail kept 0.185 V of source-drain voltage at ss, -40 C and PTAT 15, the least of the wake-up bench.

Five more cases run at -40 and 125 C at each corner on three benches, each case a deck of its own with the sequencer. The start-up bench runs a ramp of VDD from zero in 10 us with PD released 1 us later, and a fall of VDD to 0.3 V for 10 us and back with PD high (residual charge). The creep bench runs a slow ramp that creeps at about 3 mV/us from 0.8 V with PD held low. The brown-out bench takes a running macro through a dip of VDD to 1.0 V for 10 us with PD low, and through a PD pulse of 3 us. The dip falls below the undervoltage lockout, so the macro goes to its power-down state and the return of VDD is a wake-up. Every case runs with LOWNOISE high except the slow ramp, which runs with LOWNOISE low as a mode register holds it out of reset. The table gives the time from the end of each event (VDD back at its value, or PD falling) to VREF within 0.5% of the core tap's final value, and the highest VREF of the five cases.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Fast ramp
     - Residual
     - Slow ramp, LOWNOISE low
     - Dip to 1.0 V
     - PD pulse
     - Highest VREF
   * - tt, -40 C
     - 11.06 us
     - 11.04 us
     - 0.00 us
     - 9.02 us
     - 10.04 us
     - 0.5027 V (slow ramp)
   * - tt, 125 C
     - 13.54 us
     - 13.52 us
     - 0.00 us
     - 11.34 us
     - 12.54 us
     - 0.5004 V (slow ramp)
   * - ss, -40 C
     - 14.52 us
     - 14.46 us
     - 0.00 us
     - 12.42 us
     - 13.40 us
     - 0.5095 V (slow ramp)
   * - ss, 125 C
     - 17.40 us
     - 17.40 us
     - 0.00 us
     - 15.18 us
     - 16.42 us
     - 0.5056 V (slow ramp)
   * - ff, -40 C
     - 8.50 us
     - 8.50 us
     - 0.00 us
     - 6.48 us
     - 7.52 us
     - 0.4967 V (slow ramp)
   * - ff, 125 C
     - 9.26 us
     - 9.26 us
     - 0.00 us
     - 7.14 us
     - 8.28 us
     - 0.4965 V (slow ramp)

The slow ramp reads 0.00 us at every corner because VREF was already within 0.5% of its final value when the ramp ended. In the four cases with LOWNOISE high the highest VREF equals the core tap's final value within 0.01 mV. STARTED rose exactly once in every case at every corner, and READY never rose while VDD was in range and VREF was outside 0.5%. In those four cases FILTER rose 22.04 to 27.04 us after the event with VREF within 0.001 mV of VRAW. During a wake-up the bypass conducts, so CF and the load sit on the core tap, and the start-up and recovery times are longer than those of the circuit without the filter (Corvane design notes, section 8). The largest, 17.40 us at ss and 125 C, leaves 2.6 us to the limit.

With LOWNOISE high the slow ramp ran at ss in the CI run of commit 1860744, as the stretch row creep_filtered, and missed it at both temperatures. The case has since left CI for the make target creep_filtered, which runs it at every corner, and stays listed in signoff/pending. The filter engaged 38.8 us (-40 C) and 128.8 us (125 C) before VDD reached 1.62 V, while the core tap still followed the supply, and VREF then lagged the tap by RF CF. READY was high with VREF more than 0.5% from the tap's final value for 22.3 us at -40 C and for 30.0 us at 125 C, where VREF was still outside 0.5% at the end of the 340 us window. The row therefore reads 1000 us at both temperatures, against 20 us, and stands as a listed miss. LOWNOISE must be raised only once VDD is in range (section 3.1).

In power-down VRAW is held at VSS and VREF with it through the bypass, VG and S1 are at VDD, and the OTA's bias lines are clamped. The power-down bench holds FILTER high and integrates by the gear method. One macro enters power-down from a running state and a second is held in it from time zero. The table gives the figures of the run over PTAT 0, 8 and 15 at the three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - tt, PTAT 8
     - Greatest
   * - Mean current from 20 to 45 us after entry
     - 0.0062 uA (ss, every code)
     - 0.0068 uA
     - 0.0088 uA (ff, PTAT 0 and 8)
   * - Current held from time zero
     - 0.00010 uA (ss, every code)
     - 0.00012 uA
     - 0.0043 uA (ff, PTAT 0)
   * - Mean current from 5 to 45 us after entry
     - 0.0118 uA (ss, every code)
     - 0.0132 uA
     - 0.0134 uA (ff, PTAT 0 and 8)
   * - Charge of the first 10 us after entry
     - 6.91 pC (ss, PTAT 0)
     - 7.94 pC
     - 8.99 pC (ff, PTAT 15)

The power-down row judges the first two figures.

6. Stability, supply rejection and noise
========================================

6.1 Loop
--------

Stability is shown by Tian's method with voltage and current injection at the OTA output, every core node and the VG line intact.

.. image:: loop.png

The margin is 65.78 to 69.96 degrees over PTAT 0, 8 and 15 and the three corners, the least at ss and PTAT 0, with the crossover at 152 to 171 kHz and a DC loop gain of 83.0 to 84.3 dB (the CI run of commit 1860744). The bench holds FILTER low, takes its operating point from a 200 us transient that wakes the macro, and fails unless that point is the running state.

6.2 Supply rejection
--------------------

The PSRR bench takes VREF against a 1 V AC signal on VDD with the 2 pF load, first at the operating point of a wake-up with FILTER low, as in the loop bench, and then with FILTER high. The filtered point is the end of a transient fallback of 1 ms, about ten filter time constants, and must hold the same core tap as the wide-band point within 50 uV. The table gives the rejection at PTAT 8 in both modes in the CI run of commit 1860744.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - At the crossover
     - Least, 100 kHz to 10 MHz
   * - tt, wide-band
     - 56.98 dB
     - 19.81 dB
     - 34.13 dB
     - 17.94 dB
     - 17.70 dB
   * - tt, filtered
     - 57.85 dB
     - 52.57 dB
     - 72.85 dB
     - 53.77 dB
     - 52.57 dB
   * - ss, wide-band
     - 46.28 dB
     - 18.84 dB
     - 33.70 dB
     - 17.33 dB
     - 17.24 dB
   * - ss, filtered
     - 47.61 dB
     - 52.43 dB
     - 70.63 dB
     - 53.96 dB
     - 52.43 dB
   * - ff, wide-band
     - 58.64 dB
     - 20.42 dB
     - 33.95 dB
     - 18.31 dB
     - 17.88 dB
   * - ff, filtered
     - 59.23 dB
     - 52.11 dB
     - 74.90 dB
     - 53.03 dB
     - 52.11 dB

The wide-band rejection is least near 200 kHz, just above the loop crossover, where the loop gives little help and the rejection rests on how closely VG follows VDD through the OTA's pMOS output stage. Its least from 10 Hz to 10 MHz lies there as well. Above it, CF and the output resistance of the core tap roll the ripple off. In the filtered mode RF and CF add a pole near 2 kHz, and the least rejection from 100 kHz to 10 MHz falls at 100 kHz, 51.52 to 53.10 dB over PTAT 0, 8 and 15 and the three corners.

.. image:: psrr.png

6.3 Noise
---------

The noise bench runs .noise on the analog macro with the 2 pF load, in the wide-band mode at the operating point of a wake-up and in the filtered mode at the point of a transient fallback of 1 ms, held to the same core tap as in section 6.2. The table gives the output noise of both modes from 10 Hz to 100 kHz in the CI run of commit 1860744, with the capacitance on VREF, kT/C of that capacitance, the in-band contribution of RF alone in the filtered mode, and the held-noise estimate of section 3.4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Filtered
     - Wide-band
     - Capacitance on VREF
     - kT/C
     - RF alone, filtered
     - Held-noise estimate, wide-band from 10 Hz to 10 MHz
   * - tt, 27 C
     - 42.76 uVrms
     - 122.63 uVrms
     - 9.515 pF
     - 20.87 uVrms
     - 20.52 uVrms
     - 182.74 uVrms
   * - ss, -40 C
     - 38.73 uVrms
     - 113.58 uVrms
     - 10.377 pF
     - 17.61 uVrms
     - 17.31 uVrms
     - 160.70 uVrms
   * - ff, 125 C
     - 47.72 uVrms
     - 132.94 uVrms
     - 8.698 pF
     - 25.14 uVrms
     - 24.71 uVrms
     - 204.83 uVrms

The filtered output meets its row of 60 uVrms and the specification's stretch row of 100 uVrms. The wide-band output misses the stretch row of 100 uVrms. RF alone comes to 98% of kT/C at every corner, which shows that .noise gives the resistor its thermal noise, and it makes up 20% (ss) to 27% (ff) of the filtered noise power. Both modes show about 4 uV/sqrt(Hz) at 10 Hz and 0.6 uV/sqrt(Hz) at 1 kHz. Above that the wide-band density flattens at about 0.3 to 0.4 uV/sqrt(Hz), while the filtered density falls by 20 dB a decade, to 11 nV/sqrt(Hz) at 100 kHz at tt. The noise bench ranks two devices of the OTA first in both modes, at 30.6 uVrms each wide-band and 12.4 uVrms each filtered at tt, and Corvane design notes, section 3 gives the split of an earlier run.

.. image:: noise.png

7. Shifted thresholds
=====================

Ionising dose shifts the thresholds of thin-oxide devices. A 1 Grad TID-Tolerant Bandgap Voltage Reference for HEP Applications in 28 nm CMOS Node (Section V) reports shifts of about 20 to 25 mV on nMOS and 15 to 20 mV on pMOS at 1 Grad, and a measured move of VREF of about 2%. The shifted bench applies shifts of that size. At each corner it trims the part without a shift, as in section 3.3, and then runs the trimmed part with the nMOS VT raised by 25 mV and the pMOS \|VT\| raised by 20 mV, and again with both lowered by as much. The shifts are set through the kit's global parameters sw_vth0_sky130_fd_pr__nfet_01v8_mc and sw_vth0_sky130_fd_pr__pfet_01v8_mc, and the part is not trimmed again under them. The rows take the worse of the two directions.

The kit scales these parameters with the device's width and length. The bench therefore reads the threshold that arrives on a probe of one core finger of each type (nfet_01v8 of 10 by 2 um, pfet_01v8 of 10 by 16 um) at the corner's temperature, and fails unless the shift has the intended sign and size. At these finger sizes the shift is within 2% of the parameter. Smaller devices shift further. The pMOS parameter of -20 mV moves a minimum-size pfet_01v8 by about 91 mV, and at W = 1 and L = 0.5 the shift is 1.5 times the parameter for nMOS and 1.7 times for pMOS (Corvane design notes, section 5).

The table gives the figures of the shifted bench of the CI run of commit 1860744 at each corner. Its DC points hold FILTER low, and its wake-up runs with LOWNOISE high and the sequencer driving FILTER, as in section 5. Raised means the nMOS VT and the pMOS \|VT\| both higher.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C, 1.80 V
     - ss, -40 C, 1.62 V
     - ff, 125 C, 1.98 V
   * - Probe nMOS VT without shift, raised, lowered (mV)
     - 548.74, 574.11, 523.36
     - 635.40, 660.78, 610.03
     - 428.89, 454.27, 403.52
   * - Probe pMOS \|VT\| without shift, raised, lowered (mV)
     - 1058.50, 1078.09, 1038.90
     - 1167.39, 1186.99, 1147.80
     - 903.74, 923.33, 884.14
   * - Trim codes, PTAT and output
     - 9, 4
     - 10, 3
     - 8, 5
   * - VREF at 20 C without shift (V)
     - 0.50323
     - 0.50446
     - 0.50271
   * - VREF change at 20 C, raised and lowered (%)
     - +3.375, -3.372
     - +3.288, -3.293
     - +3.442, -3.438
   * - TC, -40 to 125 C, raised and lowered (ppm/C)
     - 29.74, 30.66
     - 25.86, 26.70
     - 30.19, 31.21
   * - Wake-up, COUNT 8, raised and lowered (us)
     - 17.024, 16.023
     - 18.022, 17.023
     - 17.025, 17.024
   * - Rises of STARTED, raised and lowered
     - 1, 1
     - 1, 1
     - 1, 1
   * - Loop phase margin, raised and lowered (deg)
     - 68.23, 69.03
     - 67.80, 68.41
     - 68.03, 68.82

The TC, the wake-up, the single rise of STARTED and the loop margin hold under the shift. Raised thresholds delay STARTED past the next clock edge at tt and ss, and the wake-up there is one cycle longer. VREF moves by 3.29 to 3.44%, against the 2% of its row, which is missed and stands pending. The CTAT term of the core is VGS of MN1, which moves with the nMOS threshold. At the zero-TC point VREF is R2/R1 times the extrapolated VGS of about 0.73 V, so a 25 mV nMOS shift moves it by about 3.4%, whatever the resistor and device sizes. The mirrors and the OTA take the pMOS shift in common mode. Three changes to the core were simulated against it, and the best moved VREF by 3.28% at tt against 3.29% for the core as drawn, both on the schematic (Corvane design notes, section 6). Reaching 2% would take a falling term that does not follow the MOS threshold, such as the emitter-base voltage of a vertical PNP, at the cost of the all-MOS core.

The mode shifts thresholds only. It does not cover leakage, loss of gain through transconductance and mobility degradation, dose rate, annealing or any effect on the sequencer's logic.

8. Real-number model
====================

model/corvane_model.sv is a real-number SystemVerilog model of the macro. It evaluates the core tap as

.. math::

   V_{RAW} = R_2(\mathrm{TRIM}) \left( \frac{V_{GS}(T)}{R_1} + \frac{n(T) V_T \ln 8}{R_0(\mathrm{PTAT})} \right) \left(1 + k_{line} (V_{DD} - V_{DD,fit}) \right)

with R1 = 21 units, R0 and R2 from the tables of section 3.3, and VGS and n as parabolas in temperature about 27 C. PD grounds VRAW with one time constant, and a start-up of two poles raises STARTED at the transistor delay with VRAW at the transistor release level, and settles VRAW into 0.5% at the transistor settling time. The model has the input FILTER and the outputs VRAW and VREF. VREF follows VRAW through one pole of FILTER_US while FILTER is high and the reference runs. Otherwise, power-down included, VREF equals VRAW, as the bypass conducts.

The model bench fits these parameters at each corner from operating points of the whole macro (PTAT codes 0 and 15 at -40, 45 and 125 C, and code 8 at 27 C on three supplies) and a transistor wake-up, runs the model in Icarus, and compares it with transistor points that the fit did not use: -40 to 125 C at the model's best codes, and at PTAT codes 0 and 15 with output code 4. Each operating point is the end of a settled 40 us wake-up with FILTER low, as in the trim search, and the transistor wake-up holds FILTER low as well. FILTER_US is not fitted. It is the filter time constant that the filter leaf's bench gives with a 2 pF load, and the sequencer testbench sets it at each corner. The table gives the fitted parameters, FILTER_US and the worst difference in the CI run of commit 1860744.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - VGS at 27 C (V)
     - 0.423125
     - 0.434839
     - 0.413314
   * - VGS slope (mV/K)
     - -1.04244
     - -1.06342
     - -1.01667
   * - VGS curvature (uV/K2)
     - 0.167
     - 0.197
     - 0.163
   * - n at 27 C
     - 1.7970
     - 1.7801
     - 1.8101
   * - n slope (ppm/K of n)
     - -221
     - -163
     - -266
   * - n curvature (ppm/K2 of n)
     - 1.44
     - 1.18
     - 1.59
   * - Line term (ppm/V)
     - 2115
     - 2134
     - 2160
   * - Fit supply (V)
     - 1.80
     - 1.62
     - 1.98
   * - Best codes of the model, PTAT and output
     - 9, 4
     - 10, 3
     - 9, 4
   * - STARTED after PD falls (us)
     - 5.872
     - 6.587
     - 6.236
   * - VREF over final when STARTED rises
     - 0.776
     - 0.576
     - 0.987
   * - Settling, STARTED to 0.5% (us)
     - 5.072
     - 6.919
     - 2.168
   * - Discharge time constant (ns)
     - 62.9
     - 80.5
     - 59.4
   * - FILTER_US, from the filter leaf (us)
     - 80.17
     - 93.76
     - 68.44
   * - Worst difference from the transistors (mV)
     - 0.696
     - 0.698
     - 0.736

Instantiated with no parameter, the model takes the tt fit: the static parameters of the CI run of commit 052f629 and the start-up and discharge parameters of the tt column above (STARTED_US 5.872 us, RELEASE 0.776, SETTLE_US 5.072 us, DISCHARGE_NS 62.9 ns). The row model_defaults holds each of these four defaults within 10% of the model bench's fit at tt, and the signoff sim of the model bench at tt on commit 66dc84d found them within 0.02%. The sequencer testbench sets every timing parameter from its corner's fit.

The best codes of the model equal those of the transistor trim search at tt and ss. At ff the model chose PTAT 9 and output 4, where the trim search chose 8 and 5, and the worst difference of 0.736 mV is taken at the model's codes. The fitted n of about 1.8 is larger than the slope factor of the weak-inversion pair alone, because the fit puts into it every term of the circuit that changes with the PTAT code. Those terms were not separated. Against the CI run of commit b90849f, before the filter, CF on the core tap makes the settling after STARTED 2.1 to 2.8 times longer at tt and ss and the discharge time constant 4.4 to 4.9 times longer.

A planted fault crosses PTAT[3] and PTAT[2] at the core. It leaves the fit points at codes 0 and 15 untouched, so the fit follows the transistors there, but the model then misses VREF at the best codes by 21.09 to 21.34 mV over the three corners (faults check of the CI run of commit 1860744).

9. Sequencer
============

The sequencer holds a two-flop synchroniser of STARTED, a 4-bit counter and the READY register, and a two-flop synchroniser of LOWNOISE, a 3-bit filter delay and the FILTER register. All of them are cleared asynchronously while PD is high or STARTED is low and released on CLK. The table gives the edge of CLK on which FILTER changes.

.. list-table::
   :header-rows: 1

   * - Event
     - FILTER
   * - READY rises with the synchronised LOWNOISE high
     - rises on the eighth edge after READY
   * - LOWNOISE rises with READY high
     - rises on the eighth edge after the synchronised LOWNOISE rises, the tenth edge after LOWNOISE
   * - LOWNOISE falls
     - falls on the next edge after the synchronised LOWNOISE falls, the third edge after LOWNOISE
   * - PD rises or STARTED falls
     - falls at once, with READY

LOWNOISE is a static mode pin, so the flow times no path from it. The sequencer's checks are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Method
     - Result in the CI run of commit 1860744
   * - Self-checking testbench, failed checks (limit 0)
     - Icarus, the RTL around the model with the wake-up timing that the model bench gave at tt, ss and ff in the CI run of commit 1860744 and the filter time constant of each corner; READY on exactly edge 3 + COUNT after STARTED at every COUNT, with FILTER low and VREF equal to VRAW; READY low while PD is high or STARTED low; FILTER on the edges of the table above and low while READY is low; VREF within 0.5% while READY is high from COUNT 5 up; a PD pulse shorter than the count, a re-enable from half VREF, and a brown-out during a count and with READY and FILTER high
     - 0 of 202 956 checks
   * - Reset test, unknown outputs (limit 0)
     - Icarus, the RTL alone from PD high and from PD and STARTED both low at time zero, every input driven
     - 0 in 491 samples
   * - Routing violations (limit 0)
     - stock OpenROAD flow on sky130hd, CORNERS = slow fast, 5% derate, 1 MHz
     - 0
   * - Worst setup slack (limit 0 ns)
     - as above, both corners; the worst check is the 200 ns bound on the asynchronous clear from PD and STARTED, at the slow corner
     - 199.350 ns
   * - Worst hold slack (limit 0 ns)
     - as above, at the fast corner
     - 0.202 ns

Two planted faults guard these checks. The counter compared with COUNT - 1 raises READY one edge early and fails the testbench, and a clear on PD alone leaves READY unknown after a start with PD and STARTED low and fails the reset test. In the faults check of the CI run of commit 1860744 they gave 453 failed checks and 75 unknown samples.

10. Layout
==========

The macro is drawn in Magic by six scripts in layout/, one a leaf and one for the top cell. The leaves place the kit's device generators in rows and join them with second-metal tracks in a channel above and below each row and third-metal spines at the right, through procedures that the scripts share. The core places the mirrors as 9 fingers in the pattern A B C C A B B C A, the weak-inversion pair as a 3 by 3 array of equal units with MN1 in the centre, and the resistors as one array of interleaved unit columns with a dummy unit at each end. The OTA's input pair is an interdigitated A B B A array in one n-well tied to its common source. The start-up block and the power-down stage are rows of single devices, with each pMOS row in one n-well. The output filter places RF as one array of 86 unit columns, the 84 of the chain with a dummy at each end, and CF as a 2 by 2 array of MIM units over it. The NAND and the bypass sit in the bottom row at the left corner, under the VRAW end of RF, so that no n-well at VDD lies next to the VREF end. Each leaf labels its ports at its top edge (the core's TAPA and TAPB at its left edge) and the nets that benches probe on their spines.

The table gives the size of each leaf and the rows of its own analog configuration. In the CI run of commit 1860744 the configuration of every leaf and that of the top cell passed with zero DRC errors in the kit's KLayout deck and Magic's full rules and an LVS match by netgen, and the table gives the figures of their rows in those runs.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Own rows
   * - corvane_core
     - 223.3 by 191.7 um
     - 42 808 um2
     - VRAW of the core alone where TAPA equals TAPB, 0.497 to 0.510 V (limit 0.45 to 0.55 V). Centroid offsets of MN1 against MN2 and between the mirror branches, 0 um as placed (limit 0.5 um)
   * - corvane_ota
     - 152.1 by 280.6 um
     - 42 664 um2
     - open-loop DC gain into 13 pF, 98.3 to 100.5 dB (limit at least 60 dB)
   * - corvane_startup
     - 93.7 by 91.3 um
     - 8 557 um2
     - sense current at which RUN rises, VG swept down slowly with the bias lines as in the macro, 112.8 to 157.2 nA (limit 10 to 250 nA)
   * - corvane_pd
     - 55.7 by 48.7 um
     - 2 714 um2
     - VRAW held in sleep with 1 uA pushed into it, 1.97 to 2.66 mV (limit 20 mV)
   * - corvane_filter
     - 79.7 by 121.2 um
     - 9 656 um2
     - filter_tau, RF (CF + 2 pF) with the bypass off, 80.17 us at tt, 93.76 us at ss and 68.44 us at ff (limit at least 64 us). RF from the same bench, 8.44, 9.03 and 7.95 Mohm

The top cell corvane is 463.2 by 328.2 um (152 044 um2, the LEF's SIZE). The OTA sits at the left edge, and the core right of it, so that the core's tap tracks reach the OTA's inputs across a gap of 4 um. The start-up block and the power-down stage sit above the core, left of the core's port spines. The output filter sits right of the core on the bottom edge, with the VREF end of RF towards the macro's right edge. A channel above the leaves carries one fourth-metal strap a macro net, with third-metal risers from the leaf ports, and the two supplies on 2 um straps at its top. The pins are third-metal stubs at the top edge, above the left part of the OTA. The top cell's own configuration holds its DRC, its LVS against the top level less its estimated wire loads (375 devices and 13 ports), its LEF, and three rows on the extracted top cell: VREF after a wake-up, 0.4990 V at tt (limit 0.495 to 0.505 V) and 0.4957 to 0.5089 V over the corners (limit 0.45 to 0.55 V), and the wiring on TAPA or TAPB with the straps, 0.233 pF (limit 0.5 pF). The benches of the macro simulate the five leaves extracted and carry the straps as the estimated wire loads in design/corvane.spice, which the macro's wiring bench sizes from the extracted top cell (20 to 92 fF a net, 52 fF on each tap).

The pins of the LEF are listed below, each a third-metal rectangle that ends on the top edge (y = 328.24 um).

.. list-table::
   :header-rows: 1

   * - Pin
     - Centre x, um
     - Width, um
     - LEF direction and use
   * - VDD
     - 6.0
     - 2.0
     - inout, power
   * - VSS
     - 12.0
     - 2.0
     - inout, ground
   * - PD
     - 18.0
     - 0.4
     - input
   * - FILTER
     - 24.0
     - 0.4
     - input
   * - PTAT3, PTAT2, PTAT1, PTAT0
     - 30.0, 36.0, 42.0, 48.0
     - 0.4
     - input
   * - TRIM2, TRIM1, TRIM0
     - 54.0, 60.0, 66.0
     - 0.4
     - input
   * - VREF
     - 72.0
     - 0.4
     - output
   * - STARTED
     - 78.0
     - 0.4
     - output

The LEF covers the rest of the cell with obstructions on every layer. The sequencer is not part of the top cell. It goes through the stock OpenROAD flow on its own (section 9).

The top cell and the five leaves are shown below.

.. image:: corvane.png

.. image:: corvane_core.png

.. image:: corvane_ota.png

.. image:: corvane_startup.png

.. image:: corvane_pd.png

.. image:: corvane_filter.png

11. What was not verified
==========================

The following were not run, or were run only in part, on this revision.

* The benches of the macro simulate the five leaves extracted and the straps of the top cell as estimated loads, sized from the extracted top cell. Only the macro's own VREF bench simulates the extracted top cell as a whole, at the three corners and with FILTER low.
* Extraction is capacitance only. Wire resistance and inductance are not extracted.
* The DC benches (trim search and grid, 5 C sweep, model points, shifted points, mismatch and the top cell's VREF) run in the wide-band mode, with FILTER low. The filtered output's DC offset from VRAW is judged only by the filter_leak row, at PTAT 8 and output code 4 in the noise bench.
* Mismatch is judged on 30 fixed-seed samples at each of tt, ss and ff in CI. The 300-sample runs of section 4.2 are long runs outside CI on a circuit without the filter, and the contribution of each source was found on the schematic only.
* The specification's noise stretch row is now met by the filtered output, at 38.7 to 47.7 uVrms. The wide-band output misses its stretch row at 113.6 to 132.9 uVrms against 100 uVrms. Three attempts to reach it in the core and the OTA are recorded in Corvane design notes, section 3. The noise figures come from .noise on the analog macro alone, so the clocked sequencer's noise is not included.
* The held noise of section 3.4 is an estimate from .noise. No transient of the bypass opening on a noisy core tap was run.
* The slow ramp with LOWNOISE high (creep_filtered) is a listed miss at ss, where it read 1000 us against 20 us in the CI run of commit 1860744. It now runs outside CI as `make creep_filtered`. tt and ff met it in signoff sim runs of 2026-12-24 (Corvane design notes, section 8).
* Sign-off notes that an operating point of the loop, PSRR, noise, supply and power-down benches converged only through ngspice's transient fallback. The loop, PSRR and noise benches take their wide-band point on purpose from a 200 us transient that wakes the macro, by the gear method, print it, and fail unless it is the running state, with VREF in range, STARTED high and every start-up logic node at its rail. Their filtered point is the end of a transient fallback of 1 ms and must hold the same core tap within 50 uV. The power-down and supply benches check no such state. In the CI run of commit 1860744 one of the nine power-down runs (ff at PTAT 0) and one of the three supply runs (tt at PTAT 8) reached the running operating point through the fallback after gmin and source stepping had failed.
* Of the long runs, only the COUNT sweep was repeated on this circuit (Corvane long runs, section 11). The crossing corners, start-up offsets, trim lines and slew targets of section 8 ran on the circuit of commit 98e71cf, which has the start-up block and the power-down stage that an earlier revision replaced, as schematic. Neither circuit has the output filter.
* The model is compared with the transistors on VREF across temperature at the corner supply, with FILTER low. Its line term is fitted at 27 C alone, and its start-up is two poles fitted to one transistor wake-up at PTAT 8. Its filter is one pole of the filter leaf's time constant and is not compared with the transistors' mode changes. It does not reproduce the brief swing of VREF below VSS after PD falls, its brown-out level is a fixed parameter rather than a fit to the undervoltage lockout, and it is not compared with the start-up and brown-out cases of section 5.
* The sequencer's GDS from the stock flow was not checked by DRC or LVS, its tie cell was not given the placement padding that the kit's npc.2 rule can need, and both of its timing corners were read with the flow's one SPEF at nominal RC. The asynchronous clear is timed against a 200 ns bound from PD and STARTED, and LOWNOISE is not timed.
* The top cell's antennas, density and fill were not checked, and no chip-level integration (power grid, pin access by a router) was tried with its LEF.
* Ageing, electromigration, ESD and latch-up were not examined. Of the effects of radiation, only the threshold shift of section 7 was simulated.
