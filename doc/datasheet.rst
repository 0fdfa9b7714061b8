=========================================
Corvane 0.5 V reference macro, datasheet
=========================================

1. Description
==============

Corvane is a 0.5 V reference hard macro for a SKY130 power-management chip. It feeds the buck and LDO error amplifiers and the supervisors, and it is parked in power-down between bursts. The circuit is an all-MOS current-mode bandgap. Weak-inversion nfet_01v8 devices at an area ratio of 8:1 replace the junctions, three matched pfet_01v8 mirrors (MP1, MP2, MP3) share one gate line VG, and res_high_po unit resistors sum a PTAT and a CTAT current into the output string. A two-stage Miller OTA holds the split-string taps TAPA and TAPB equal, so VA equals VB and

.. math::

   V_{REF} = R_2 \left( \frac{V_{GS}(MN1)}{R_1} + \frac{n V_T \ln 8}{R_0} \right)

The first term falls with temperature and the second rises. R0 carries the 4-bit PTAT trim, which sets the slope, and R2 carries the 3-bit output trim, which sets the value. Every resistor is a whole number of one res_high_po unit (1.41 by 29 um, about 7 kohm) or a parallel group of it, so the resistor TC and its corner spread cancel in VREF.

A start-up block senses the mirror current on a sixth of a core branch. While the core current is low it sinks VG, and it kicks the OTA's sink line towards its level until a replica of the line's own diode shows the line there. Once a current detector has seen the core current, the block holds the core near three quarters of its current with TAPA and TAPB shorted and S1, the gate of the OTA's output device, set from the sensed current. Before that a weak pull-up holds S1. A timer of about 2.5 us lets the core's diode node and the OTA tail settle, and then the block hands the core over to the OTA and raises STARTED, once per wake-up. After the release the detector's falling threshold is raised to about 0.4 of the final sense current, so the core cannot rest in its dead zone with STARTED high. The power-down stage pulls VG and S1 to VDD, cuts the OTA bias and clamps its bias lines, clears STARTED and grounds VREF while PD is high. Its undervoltage lockout does the same, except for the bias cut, whenever VDD is below about one mirror VSG, so a brown-out dip ends as a wake-up. A SystemVerilog sequencer, clocked at 1 MHz, raises READY COUNT cycles after PD is low and STARTED has been synchronised.

The blocks are connected as follows.

.. code-block:: text

                VDD
       +---------+---------+-------------------+
       |         |         |                   |
     [MP1]     [MP2]     [MP3]  <--- VG ---+---[corvane_startup]--> STARTED --+
       |         |         |               |     (sense, VG sink, sink-    |
      VA        VB        R2 string        |      line kick, until the     |
   MN1 || R1A  R0+MN2||R1B  |  tap select  |      timer ends: taps shorted |
       |         |          +--> VREF      |      and S1 set from sense)   v
     TAPA      TAPB                        |                      [corvane_seq] --> READY
       |         |                         |                       CLK, COUNT[3:0]
       +--> [corvane_ota] --- OUT ---------+
            folded cascode, pMOS output from VDD
                 ^
     PD --> [corvane_pd]: undervoltage lockout, VG pull-up, S1 held at VDD,
                          VREF pull-down, bias cut and bias-line clamps

The OTA's pMOS input pair sits in an n-well tied to its common source and feeds a folded-cascode first stage. Its output stage is a pMOS device from VDD, so VG follows VDD above the loop crossover and VREF rejects supply ripple there.

2. Pins
=======

The analog top level is the subcircuit corvane in design/corvane.spice, drawn as the top cell corvane with its pins on third metal at the top edge (section 10), and the sequencer is rtl/corvane_seq.sv. Logic pins swing between VSS and the logic supply, which equals VDD at every corner.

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
     - start-up released, rises once per wake-up, low in power-down, under the lockout and when the core current falls below about 0.4 of its final value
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

PD must be held high by a power-on reset that uses neither VREF nor READY, and released only once VDD is at least 1.62 V. READY carries its meaning only while VDD is in range. The trim codes must be set before PD falls and held while it is low. PD may rise at any time. VREF then discharges into 2 pF with a time constant of 13.1 to 16.4 ns (model bench, section 8), and STARTED and READY fall at once. The undervoltage lockout does not replace the power-on reset. It only turns a supply dip below about one mirror VSG with PD low into a wake-up.

3.2 Wake-up and READY
---------------------

When PD falls, the start-up block turns the mirrors on, regulates the core while the OTA's nodes settle and hands it over to the OTA. STARTED rises 5.87 to 6.59 us after PD falls (section 5), once per wake-up. The sequencer clears on PD high or STARTED low, and READY rises on exactly the rising CLK edge 3 + COUNT after the rise of STARTED. COUNT = 0 is legal, but VREF may then still be settling when READY rises. The least COUNT that kept VREF within 0.5% of its final value from READY on was 2 at ss and -40 C and 0 at ff and 125 C (`make count` on commit 9e87f2f, which holds this circuit, Corvane long runs, section 10). COUNT must therefore be at least 2 where VREF is to be within 0.5% when READY rises. The default of 8 gives the wake-up of section 4.1.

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

The best codes are found per part. At the three corners the trim search of the CI run of commit b90849f chose the codes below, the PTAT code by the least box TC from -40 to 125 C and the output code as the one nearest 0.5 V at 20 C.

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

Every point of the trim search and of these curves is the end of a 40 us wake-up from power-down, integrated by the gear method, and must have settled in the running state. The ss curve at 1.80 V follows its neighbours, with VREF at 0.50480, 0.50472 and 0.50487 V at 20, 40 and 60 C.

One output step is 8.1 to 9.7 mV over every code, temperature and corner in the model fitted on commit b104b54, and the PTAT trim moves the end-to-end slope by about 10 uV/C a code.

The model gives VREF at all 128 codes across temperature in Corvane trim linearity of the model (`make linearity`).

4. Electrical characteristics
=============================

4.1 Main figures
----------------

Unless noted, the figures below come from the CI run of commit b90849f, with all four leaves (core, OTA, start-up block and power-down stage) drawn and simulated as extracted (capacitance only), VREF loaded with 2 pF. Sign-off labels every row extracted. The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistance and capacitance, and ff at 1.98 V and 125 C with low. Rows held at the best trim code run the trim search of section 3.3. Rows that follow the bias current run at PTAT codes 0, 8 and 15, and the minimum and maximum are taken over the codes and corners. The source column says whether the figure comes from the four extracted leaves or from the model.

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
     - 26.25
     - 30.19
     - 30.68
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
   * - VREF mismatch sigma before trim, 30 fixed seeds at each of tt, ss and ff
     - 3.90
     - 4.34
     - 4.81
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
     - 0.0087
     - at most 0.5
     - uA
     - extracted
   * - Power-down current, held from time zero
     - 0.00009
     - 0.00012
     - 0.0042
     - at most 0.5
     - uA
     - extracted
   * - Wake-up, PD falling to VREF within 0.5% with READY high, COUNT 8
     - 16.02
     - 16.02
     - 17.02
     - at most 25
     - us
     - extracted
   * - STARTED after PD falls
     - 5.87
     - 5.87
     - 6.59
     -
     - us
     - extracted
   * - Rises of STARTED, wake-up and every start-up, slow-ramp and brown-out case
     - 1
     - 1
     - 1
     - at most 1
     -
     - extracted
   * - Start-up from zero and from residual charge, to VREF within 0.5%, -40 and 125 C
     - 7.16
     - 8.66
     - 14.12
     - at most 20
     - us
     - extracted
   * - Start-up on a slow ramp from 0.8 V with PD low, to VREF within 0.5%, -40 and 125 C
     - 0.00
     - 0.00
     - 0.00
     - at most 20
     - us
     - extracted
   * - Recovery from a dip to 1.0 V and from a PD pulse of 3 us, to VREF within 0.5%, -40 and 125 C
     - 5.10
     - 6.54
     - 13.14
     - at most 20
     - us
     - extracted
   * - Highest VREF, wake-up
     - 0.4701
     - 0.4993
     - 0.5401
     - at most 0.6
     - V
     - extracted
   * - Highest VREF, start-up from zero or residual charge, dip and PD pulse
     - 0.4964
     - 0.5054
     - 0.5105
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
     - 65.94
     - 68.55
     - 70.07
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
     - 10.63
     - 12.45
     - 13.76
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
   * - VREF change under shifted thresholds, 20 C, worse direction (section 7)
     - 3.293
     - 3.375
     - 3.442
     - at most 2 (missed, pending)
     - %
     - extracted
   * - TC under shifted thresholds, worse direction
     - 26.72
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
     - 67.91
     - 68.36
     - 68.36
     - at least 50
     - deg
     - extracted
   * - Model against transistors, VREF across temperature
     - 0.70
     - 0.70
     - 0.87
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

The typical column is tt at PTAT 8 where the row runs at several codes. The start-up typical is the fast ramp from zero at tt and -40 C, the slow-ramp typical is tt and -40 C, and the recovery typical is the dip at tt and -40 C. The slow ramp reads 0.00 us because VREF is already within 0.5% when the ramp ends (section 5). The wake-up is set by the count, because READY rises 3 + COUNT cycles after STARTED. In the wake-up bench PD falls with a rising CLK edge. At ss and ff STARTED rises after the sixth edge that follows, and READY comes one cycle later than at tt.

4.2 Mismatch
------------

VREF before trim spreads with a sigma of 4.34 mV at tt, 4.81 mV at ss and 3.90 mV at ff over the 30 fixed-seed samples at each corner of the CI run of commit b90849f, against the limit of 5 mV. In the long runs of Corvane long runs, section 9 (commit 0ce4a5c, whose core and OTA are those of this revision, with the previous start-up block and power-down stage), 300 samples gave 4.28 mV at tt and 4.75 mV at ss with the core and the OTA extracted. The table gives the spread of each source alone at tt, on the schematic, where the whole macro gave 4.09 mV.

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

Every figure that the rows of the specification judged in the CI run of commit b90849f, at each corner and code, is listed in Corvane electrical characteristics, which doc/characteristics.tcl generated from that run.

5. Start-up, wake-up and power-down
===================================

The wake-up at tt and PTAT 8 with COUNT = 8, from the wake-up bench of the CI run of commit b90849f, is shown below.

.. image:: wakeup.png

STARTED rose once in every run, 5.87 us after PD fell at tt, 6.58 to 6.59 us at ss and 6.22 us at ff, with VREF then at 0.76 to 0.86 (tt), 0.58 to 0.64 (ss) and 0.92 to 1.08 (ff) of its final value over PTAT 0, 8 and 15. READY rose 16.02 us after PD at tt and 17.02 us at ss and ff, at every code, and VREF was within 0.5% of its final value before then. The highest VREF of the wake-up was 0.540 V, at ff and PTAT 15, whose final value is 0.540 V as well. About 1 to 2 us after PD falls, VREF swings briefly below VSS, to -24 to -34 mV. The OTA tail kept 0.185 V of source-drain voltage at ss, -40 C and PTAT 15, the least of the wake-up bench.

Five more cases run at -40 and 125 C at each corner on three benches, each case a deck of its own with the sequencer. The start-up bench runs a ramp of VDD from zero in 10 us with PD released 1 us later, and a fall of VDD to 0.3 V for 10 us and back with PD high (residual charge). The creep bench runs a slow ramp that creeps at about 3 mV/us from 0.8 V with PD held low. The brown-out bench takes a running macro through a dip of VDD to 1.0 V for 10 us with PD low, and through a PD pulse of 3 us. The dip falls below the undervoltage lockout, so the macro goes to its power-down state and the return of VDD is a wake-up. The table gives the time from the end of each event (VDD back at its value, or PD falling) to VREF within 0.5% of its final value, and the highest VREF of the five cases.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Fast ramp
     - Residual
     - Slow ramp
     - Dip to 1.0 V
     - PD pulse
     - Highest VREF
   * - tt, -40 C
     - 8.66 us
     - 8.62 us
     - 0.00 us
     - 6.54 us
     - 7.60 us
     - 0.5054 V (fast ramp)
   * - tt, 125 C
     - 11.18 us
     - 11.18 us
     - 0.00 us
     - 9.02 us
     - 10.22 us
     - 0.5004 V (slow ramp)
   * - ss, -40 C
     - 10.02 us
     - 9.98 us
     - 0.00 us
     - 7.98 us
     - 8.92 us
     - 0.5105 V (fast ramp, residual)
   * - ss, 125 C
     - 14.12 us
     - 14.12 us
     - 0.00 us
     - 11.94 us
     - 13.14 us
     - 0.5056 V (slow ramp)
   * - ff, -40 C
     - 7.18 us
     - 7.16 us
     - 0.00 us
     - 5.10 us
     - 6.18 us
     - 0.4992 V (fast ramp, residual)
   * - ff, 125 C
     - 8.56 us
     - 8.56 us
     - 0.00 us
     - 6.44 us
     - 7.58 us
     - 0.4966 V (residual, PD pulse)

The slow ramp reads 0.00 us at every corner because VREF was already within 0.5% of its final value when the ramp ended. STARTED rose exactly once in every case at every corner, and READY never rose while VDD was in range and VREF was outside 0.5%.

In power-down VREF is held at VSS, VG and S1 at VDD, and the OTA's bias lines are clamped. The power-down bench integrates by the gear method. One macro enters power-down from a running state and a second is held in it from time zero. The table gives the figures of the run over PTAT 0, 8 and 15 at the three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - tt, PTAT 8
     - Greatest
   * - Mean current from 20 to 45 us after entry
     - 0.0062 uA (ss, PTAT 0 and 15)
     - 0.0068 uA
     - 0.0087 uA (ff, PTAT 0 and 8)
   * - Current held from time zero
     - 0.00009 uA (ss, PTAT 0 and 15)
     - 0.00012 uA
     - 0.0042 uA (ff, PTAT 0 and 8)
   * - Mean current from 5 to 45 us after entry
     - 0.0118 uA (ss, PTAT 0 and 15)
     - 0.0132 uA
     - 0.0134 uA (ff, PTAT 8)
   * - Charge of the first 10 us after entry
     - 6.84 pC (ss, PTAT 0)
     - 7.84 pC
     - 8.91 pC (ff, PTAT 15)

The power-down row judges the first two figures.

6. Stability, supply rejection and noise
========================================

6.1 Loop
--------

Stability is shown by Tian's method with voltage and current injection at the OTA output, every core node and the VG line intact.

.. image:: loop.png

The margin is 65.94 to 70.07 degrees over PTAT 0, 8 and 15 and the three corners, the least at ss and PTAT 0, with the crossover at 152 to 171 kHz (the CI run of commit b90849f). The bench takes its operating point from a 200 us transient that wakes the macro and fails unless that point is the running state.

6.2 Supply rejection
--------------------

The PSRR bench takes VREF against a 1 V AC signal on VDD with the 2 pF load, at the operating point of a wake-up as in the loop bench. The table gives the rejection at PTAT 8 in the CI run of commit b90849f.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - At the crossover
     - Least, 10 Hz to 10 MHz
   * - tt
     - 57.03 dB
     - 18.24 dB
     - 22.90 dB
     - 14.73 dB
     - 12.45 dB
   * - ss
     - 46.29 dB
     - 16.52 dB
     - 21.25 dB
     - 12.91 dB
     - 10.73 dB
   * - ff
     - 58.70 dB
     - 19.30 dB
     - 23.60 dB
     - 15.94 dB
     - 13.51 dB

The least rejection lies near 300 kHz, above the loop crossover, where the loop gives little help and the rejection rests on how closely VG follows VDD through the OTA's pMOS output stage.

.. image:: psrr.png

6.3 Noise
---------

The output noise from 10 Hz to 100 kHz is 130 uVrms at tt, 124 uVrms at ss and 139 uVrms at ff, from .noise of the analog macro with the 2 pF load at the operating point of a wake-up (the CI run of commit b90849f). It misses the stretch row of 100 uVrms. The density is about 4 uV/sqrt(Hz) at 10 Hz, falling to about 0.4 uV/sqrt(Hz) above 10 kHz. The noise bench ranks devices of the OTA first among its per-device contributions, and the design notes (section 3) give the split of an earlier run.

.. image:: noise.png

7. Shifted thresholds
=====================

Ionising dose shifts the thresholds of thin-oxide devices. A 1 Grad TID-Tolerant Bandgap Voltage Reference for HEP Applications in 28 nm CMOS Node (Section V) reports shifts of about 20 to 25 mV on nMOS and 15 to 20 mV on pMOS at 1 Grad, and a measured move of VREF of about 2%. The shifted bench applies shifts of that size. At each corner it trims the part without a shift, as in section 3.3, and then runs the trimmed part with the nMOS VT raised by 25 mV and the pMOS \|VT\| raised by 20 mV, and again with both lowered by as much. The shifts are set through the kit's global parameters sw_vth0_sky130_fd_pr__nfet_01v8_mc and sw_vth0_sky130_fd_pr__pfet_01v8_mc, and the part is not trimmed again under them. The rows take the worse of the two directions.

The kit scales these parameters with the device's width and length. The bench therefore reads the threshold that arrives on a probe of one core finger of each type (nfet_01v8 of 10 by 2 um, pfet_01v8 of 10 by 16 um) at the corner's temperature, and fails unless the shift has the intended sign and size. At these finger sizes the shift is within 2% of the parameter. Smaller devices shift further. The pMOS parameter of -20 mV moves a minimum-size pfet_01v8 by about 91 mV, and at W = 1 and L = 0.5 the shift is 1.5 times the parameter for nMOS and 1.7 times for pMOS (Corvane design notes, section 5).

The table gives the figures of the shifted bench of the CI run of commit b90849f at each corner. Raised means the nMOS VT and the pMOS \|VT\| both higher.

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
     - 29.73, 30.66
     - 25.85, 26.72
     - 30.19, 31.21
   * - Wake-up, COUNT 8, raised and lowered (us)
     - 17.024, 16.022
     - 18.022, 17.022
     - 17.023, 17.024
   * - Rises of STARTED, raised and lowered
     - 1, 1
     - 1, 1
     - 1, 1
   * - Loop phase margin, raised and lowered (deg)
     - 68.36, 69.15
     - 67.91, 68.56
     - 68.14, 68.92

The TC, the wake-up, the single rise of STARTED and the loop margin hold under the shift. Raised thresholds delay STARTED past the next clock edge at tt and ss, and the wake-up there is one cycle longer. VREF moves by 3.29 to 3.44%, against the 2% of its row, which is missed and stands pending. The CTAT term of the core is VGS of MN1, which moves with the nMOS threshold. At the zero-TC point VREF is R2/R1 times the extrapolated VGS of about 0.73 V, so a 25 mV nMOS shift moves it by about 3.4%, whatever the resistor and device sizes. The mirrors and the OTA take the pMOS shift in common mode. Three changes to the core were simulated against it, and the best moved VREF by 3.28% at tt against 3.29% for the core as drawn, both on the schematic (Corvane design notes, section 6). Reaching 2% would take a falling term that does not follow the MOS threshold, such as the emitter-base voltage of a vertical PNP, at the cost of the all-MOS core.

The mode shifts thresholds only. It does not cover leakage, loss of gain through transconductance and mobility degradation, dose rate, annealing or any effect on the sequencer's logic.

8. Real-number model
====================

model/corvane_model.sv is a real-number SystemVerilog model of the macro. It evaluates

.. math::

   V_{REF} = R_2(\mathrm{TRIM}) \left( \frac{V_{GS}(T)}{R_1} + \frac{n(T) V_T \ln 8}{R_0(\mathrm{PTAT})} \right) \left(1 + k_{line} (V_{DD} - V_{DD,fit}) \right)

with R1 = 21 units, R0 and R2 from the tables of section 3.3, and VGS and n as parabolas in temperature about 27 C. PD grounds VREF with one time constant, and a start-up of two poles raises STARTED at the transistor delay with VREF at the transistor release level, and settles VREF into 0.5% at the transistor settling time.

The model bench fits these parameters at each corner from operating points of the whole macro (PTAT codes 0 and 15 at -40, 45 and 125 C, and code 8 at 27 C on three supplies) and a transistor wake-up, runs the model in Icarus, and compares it with transistor points that the fit did not use: -40 to 125 C at the best codes, and at PTAT codes 0 and 15 with output code 4. Each operating point is the end of a settled 40 us wake-up, as in the trim search. The table gives the fitted parameters and the worst difference in the CI run of commit b90849f.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - VGS at 27 C (V)
     - 0.423125
     - 0.434839
     - 0.41331
   * - VGS slope (mV/K)
     - -1.04245
     - -1.0634
     - -1.0167
   * - VGS curvature (uV/K2)
     - 0.167
     - 0.197
     - 0.164
   * - n at 27 C
     - 1.7969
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
     - 2121
     - 2134
     - 2160
   * - Fit supply (V)
     - 1.80
     - 1.62
     - 1.98
   * - Best codes, PTAT and output
     - 9, 4
     - 10, 3
     - 8, 5
   * - STARTED after PD falls (us)
     - 5.899
     - 6.568
     - 6.234
   * - VREF over final when STARTED rises
     - 0.806
     - 0.610
     - 0.999
   * - Settling, STARTED to 0.5% (us)
     - 2.388
     - 2.437
     - 1.262
   * - Discharge time constant (ns)
     - 13.1
     - 16.4
     - 13.6
   * - Worst difference from the transistors (mV)
     - 0.696
     - 0.697
     - 0.866

The best codes of the model equal those of the transistor trim search at every corner. The fitted n of about 1.8 is larger than the slope factor of the weak-inversion pair alone, because the fit puts into it every term of the circuit that changes with the PTAT code. Those terms were not separated.

A planted fault crosses PTAT[3] and PTAT[2] at the core. It leaves the fit points at codes 0 and 15 untouched, so the fit follows the transistors there, but the model then misses VREF at the best codes by 20.65 to 21.34 mV over the three corners (faults check of the CI run of commit b90849f).

9. Sequencer
============

The sequencer is a two-flop synchroniser of STARTED, a 4-bit counter and the READY register, all cleared asynchronously while PD is high or STARTED is low and released on CLK. Its checks are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Method
     - Result in the CI run of commit b90849f
   * - Self-checking testbench, failed checks (limit 0)
     - Icarus, the RTL around the model with the wake-up timing that the model bench gave at tt, ss and ff in the CI run of commit b90849f; READY on exactly edge 3 + COUNT after STARTED at every COUNT, READY low while PD is high or STARTED low, VREF within 0.5% while READY is high from COUNT 2 up, a PD pulse shorter than the count, a re-enable from half VREF, and a brown-out during a count and with READY high
     - 0 of 81 087 checks
   * - Reset test, unknown outputs (limit 0)
     - Icarus, the RTL alone from PD high and from PD and STARTED both low at time zero, every input driven
     - 0 in 451 samples
   * - Routing violations (limit 0)
     - stock OpenROAD flow on sky130hd, CORNERS = slow fast, 5% derate, 1 MHz
     - 0
   * - Worst setup slack (limit 0 ns)
     - as above, both corners; the worst check is the 200 ns bound on the asynchronous clear from PD and STARTED, paths from COUNT have about 797 ns and register-to-register paths about 996 ns
     - 199.458 ns
   * - Worst hold slack (limit 0 ns)
     - as above, on the synchroniser at the fast corner
     - 0.203 ns

Two planted faults guard these checks. The counter compared with COUNT - 1 raises READY one edge early and fails the testbench, and a clear on PD alone leaves READY unknown after a start with PD and STARTED low and fails the reset test. In the faults check of the CI run of commit b90849f they gave 387 failed checks and 75 unknown samples.

10. Layout
==========

The macro is drawn in Magic by five scripts in layout/, one a leaf and one for the top cell. The leaves place the kit's device generators in rows and join them with second-metal tracks in a channel above and below each row and third-metal spines at the right, through procedures that the four scripts share. The core places the mirrors as 9 fingers in the pattern A B C C A B B C A, the weak-inversion pair as a 3 by 3 array of equal units with MN1 in the centre, and the resistors as one array of interleaved unit columns with a dummy unit at each end. The OTA's input pair is an interdigitated A B B A array in one n-well tied to its common source. The start-up block and the power-down stage are rows of single devices, with each pMOS row in one n-well. Each leaf labels its ports at its top edge (the core's TAPA and TAPB at its left edge) and the nets that benches probe on their spines.

The table gives the size of each leaf and the rows of its own analog configuration. In the CI run of commit b90849f every configuration passed with zero DRC errors in the kit's KLayout deck and Magic's full rules and an LVS match by netgen, and the table gives the figures of their rows in those runs.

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
   * - corvane_startup
     - 93.7 by 91.3 um
     - 8 557 um2
     - sense current at which RUN rises, VG swept down slowly with the bias lines as in the macro, 112.8 to 157.2 nA (limit 10 to 250 nA).
   * - corvane_pd
     - 55.7 by 48.7 um
     - 2 714 um2
     - VREF held in sleep with 1 uA pushed into it, 1.97 to 2.66 mV (limit 20 mV)

The top cell corvane is 379.5 by 325.8 um (123 661 um2, the LEF's SIZE). The OTA sits at the left edge, and the core right of it, so that the core's tap tracks reach the OTA's inputs across a gap of 4 um. The start-up block and the power-down stage sit above the core, left of the core's port spines. A channel above the leaves carries one fourth-metal strap a macro net, with third-metal risers from the leaf ports, and the two supplies on 2 um straps at its top. The pins are third-metal stubs at the top edge, above the left part of the OTA. The top cell's own configuration holds its DRC, its LVS against the top level less its estimated wire loads, its LEF, and three rows on the extracted top cell: VREF after a wake-up, 0.4990 V at tt (limit 0.495 to 0.505 V) and 0.4957 to 0.5089 V over the corners (limit 0.45 to 0.55 V), and the wiring on TAPA or TAPB with the straps, 0.232 pF (limit 0.5 pF). The benches of the macro simulate the four leaves extracted and carry the straps as the estimated wire loads in design/corvane.spice, which the macro's wiring bench sizes from the extracted top cell (20 to 79 fF a net, 51 fF on each tap).

The pins of the LEF are listed below, each a third-metal rectangle that ends on the top edge (y = 325.84 um).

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
   * - PTAT3, PTAT2, PTAT1, PTAT0
     - 24.0, 30.0, 36.0, 42.0
     - 0.4
     - input
   * - TRIM2, TRIM1, TRIM0
     - 48.0, 54.0, 60.0
     - 0.4
     - input
   * - VREF
     - 66.0
     - 0.4
     - output
   * - STARTED
     - 72.0
     - 0.4
     - output

The LEF covers the rest of the cell with obstructions on every layer. The sequencer is not part of the top cell. It goes through the stock OpenROAD flow on its own (section 9).

.. image:: corvane.png

.. image:: corvane_core.png

.. image:: corvane_ota.png

.. image:: corvane_startup.png

.. image:: corvane_pd.png

11. What was not verified
==========================

The following were not run, or were run only in part, on this revision.

* The benches of the macro simulate the four leaves extracted and the straps of the top cell as estimated loads, sized from the extracted top cell. Only the macro's own VREF bench simulates the extracted top cell as a whole, at the three corners.
* Extraction is capacitance only. Wire resistance and inductance are not extracted.
* Mismatch is judged on 30 fixed-seed samples at each of tt, ss and ff in CI. The 300-sample runs of section 4.2 are long runs outside CI, and the contribution of each source was found on the schematic only.
* The output noise stretch row is missed at 124 to 139 uVrms against 100 uVrms, after three recorded attempts (Corvane design notes, section 3). The noise figure comes from .noise on the analog macro alone, so the clocked sequencer's noise is not included.
* Sign-off notes that an operating point of the loop, PSRR, noise and power-down benches converged only through ngspice's transient fallback. The loop, PSRR and noise benches take that point on purpose from a 200 us transient that wakes the macro, by the gear method, print it, and fail unless it is the running state, with VREF in range, STARTED high and every start-up logic node at its rail. The power-down bench checks no such state. In three of its nine runs in the CI run of commit b90849f (ss at PTAT 8, ff at PTAT 0 and 8) its running macro reached its operating point through the fallback after gmin and source stepping had failed, and the row takes the mean from 20 us after entry.
* The crossing corners of the long runs (slow and cold, fast and hot at low supply, resistors against transistors) were run on the circuit of commit 98e71cf for the start-up offsets, crossings, trim lines, slew and count targets (Corvane long runs, section 8), not in CI. That circuit has the start-up block and the power-down stage that this revision replaced, as schematic.
* The model is compared with the transistors on VREF across temperature at the corner supply. Its line term is fitted at 27 C alone, and its start-up is two poles fitted to one transistor wake-up at PTAT 8. It does not reproduce the brief swing of VREF below VSS after PD falls, its brown-out level is a fixed parameter rather than a fit to the undervoltage lockout, and it is not compared with the start-up and brown-out cases of section 5.
* The sequencer's GDS from the stock flow was not checked by DRC or LVS, its tie cell was not given the placement padding that the kit's npc.2 rule can need, and both of its timing corners were read with the flow's one SPEF at nominal RC. The asynchronous clear is timed against a 200 ns bound from PD and STARTED.
* The top cell's antennas, density and fill were not checked, and no chip-level integration (power grid, pin access by a router) was tried with its LEF.
* Ageing, electromigration, ESD and latch-up were not examined. Of the effects of radiation, only the threshold shift of section 7 was simulated.
