=====================
Corvane design notes
=====================

1. Failures met in the first circuit
====================================

Each failure below was met while bringing the first circuit up at typical. The runs named are `signoff sim` runs of one bench at one corner on 2026-12-22, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - VREF sigma 10.9 mV at tt (mismatch bench)
     - The OTA load mirror was 8 um2 and the input pair 160 um2, and the tap offset reaches VREF with a gain near 7.
     - Longer load, larger pair, wide unit resistors for the pair degeneration. The bench read 3.34 mV at tt in the CI run of commit f5167b9.
   * - Power-down current 0.62 uA at ff, 125 C (powerdown bench)
     - Minimum-length inverters in the core, start-up and PD blocks leaked about 0.2 uA each.
     - Every inverter inside the macro has L = 0.5 um. The bench read 11 nA at ff in the CI run of commit f5167b9.
   * - Phase margin 30 degrees at tt (loop bench)
     - A Miller capacitor of 1.8 pF and a 5 uA second stage against a VG line of about 13 pF.
     - Miller capacitor of 4.6 pF and a 10 uA second stage. The bench read 61.8 degrees or more in the CI run of commit f5167b9.
   * - STARTED 13.8 us after PD at tt and 22 us at ss (wakeup bench)
     - The Miller capacitor limits the VG slew to Itail/Cc, and the fall of VG drags S1 below ground. A 4 uA sink on VG lost to the 10 uA second-stage load.
     - The start-up pushes about 4 uA into S1 until release. STARTED came 2.5 to 4.9 us after PD in the CI run of commit f5167b9.
   * - One mismatch sample read VREF 123 mV (mismatch bench, operating point)
     - The operating point landed on a false state that the part does not reach from power-down. A wake-up transient of the same sample gave 504 mV.
     - The mismatch bench takes VREF after a wake-up from power-down.
   * - Output noise 224 uVrms at tt (noise bench)
     - The OTA load mirror gave two thirds of the noise power.
     - Degeneration of about 300 kohm on each load device gave 151 uVrms. The later change for the brown-out (2 uA tail, degenerated pair, 100 kohm on the load) raised it to 191 uVrms at ff in the CI run of commit f5167b9, and the stretch row is missed.
   * - The trim search lost a point (trim bench)
     - ngspice wrote its messages and the point lines into one file, and a message split a line.
     - Messages go to a file of their own.
   * - The start-up run did not start at -40 C (startup bench)
     - The operating point with VDD at zero did not converge.
     - The run starts from all nodes at 0 V, which is the true state with VDD at zero.
   * - READY early after a 1.0 V brown-out at 125 C (startup bench, CI run of commit a0bbbb0: 7.7 us at tt, 5.8 us at ff)
     - The release threshold came from the OTA bias, a resistor from VDD, so it fell with the supply and the detector released again at 1.0 V.
     - First attempt: the sensing current runs into a kit resistor and an nMOS detector trips on its own threshold, which does not follow VDD. STARTED then stayed low through the dip, but READY still rose 0.92 us early at tt and 125 C (`signoff sim` startup run), because the OTA left saturation slowly when VDD returned and VREF overshot to 1.17 V.
   * - VREF overshoot to 1.17 V after the brown-out (startup bench, tt, 125 C)
     - With 1 uA of tail and a 4.6 pF Miller capacitor, S1 and VG slew at about 0.2 V/us, so the OTA took about 6 us to leave saturation.
     - Second attempt: 2 uA of tail, with 35 kohm in each source of the input pair to keep the gm, and the load degeneration cut to 100 kohm so that M4 stays saturated at ff and 125 C. The startup row was met at every corner in the CI run of commit f5167b9 (worst 12.4 us), and READY never rose early there.
   * - ngspice stopped with a time reversal in the Icarus shim (startup bench, ss with 125 C, CI run of commit a0bbbb0)
     - STARTED fell inside a time step of up to 20 ns, and the sequencer cleared READY at that instant. The step was longer than the 1 ns output delay of d_cosim, so d_cosim cut it back to 0.33 ns after the READY edge, which Icarus had already reached. ngspice rejected the shortened step too and retried 0.7 ns before the edge, and the Icarus shim cannot move back in time. The run log shows d_cosim reporting that XSPICE time is behind its own, followed by the two time reversals.
     - The d_cosim delay is 21 ns, above the largest time step of 20 ns (now written on the tran line, equal to the former default), so d_cosim never cuts a step. READY follows the RTL by 21 ns in place of 1 ns. In `signoff sim` runs on 2026-12-23, the startup bench at ss and 125 C on commit a0bbbb0 stopped with the error before the change and ran through after it (its dip case then showed READY 7.1 us early, the brown-out fault above). On the circuit of commit 6be9353, ss at 125 C and tt at -40 C gave the same startup_us in every case before and after the change (worst 11.12 us and 10.66 us), and every READY edge came 20 ns later.

2. Failures met in the OTA rework
=================================

The OTA was reworked so that its output is referred to VDD. Each failure below was met in `signoff sim` runs of one bench at one corner on 2026-12-23, on the schematic of the OTA, start-up and power-down stage, with the core schematic until commit 6df81bd and extracted after it.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - PSRR +5.5 dB at 100 kHz and 1 MHz at tt, +12 dB at worst (psrr bench, first circuit)
     - The nMOS second stage and its Miller capacitor refer VG to ground above the loop crossover, so the mirrors see part of the ripple across their VSG.
     - pMOS second stage from VDD with a folded first stage whose load sits at VDD. Above the crossover the Miller capacitor makes the output device a diode from VDD, so VG follows VDD. The bench then read -9 to -12 dB at worst and -23 to -26 dB at 1 MHz over the three corners.
   * - Relaxation oscillation at wake-up, period about 8 us, VREF peaking at 1.09 V (wave run at tt, second noise attempt)
     - The slew boost held S1 at VDD while the second-stage sink pulled VG down, so after release S1 had to fall about 1 V through the Miller capacitor. VG overshot to ground, and the ringing pulled the sensing current under the lower threshold, so STARTED fell and the injection returned.
     - The boost into S1 stays, and a sink of about 8 uA on VG is released with it. After release the output device is alive and the Miller capacitor sets a slow final approach. The wakeup bench read a VREF peak of 0.50 to 0.55 V.
   * - Phase margin 36 to 38 degrees at tt (loop bench, second noise attempt)
     - Mirror devices stacked to L = 40 put about 4 pF on the mirror nodes of the symmetric first stage, a pole near 500 kHz.
     - Folded cascode. Its sinks sit on a bias line, so their size adds no pole in the signal path.
   * - VREF sigma 5.24 mV at tt (mismatch bench, folded cascode with a 1 uA pMOS load of 64 um2)
     - The pMOS load ran in weak inversion, so its mismatch reached the input as a current error at full weight.
     - Load current halved to 0.5 uA in 8 by 8 um devices, sinks of three L = 20 devices in series, which gave 3.25 mV. The load went back up to 1.5 uA for the slew (two rows below), where the bench read 3.58 mV with every block as schematic.
   * - VREF held at 0.29 V for about 10 us after release (wave run at tt)
     - The tail came up before the sinks, whose bias line charges about 12 pF from 1 uA. The tail current charged the pair's n-well and gates to VDD, and the sinks then removed that charge with only 1 uA of margin over the tail.
     - First attempt: the tail was mirrored from the sink line. VREF then settled 8 us after PD at tt, but see the next two rows.
   * - VREF sagged to 60% of its final value for about 3 us after release, and READY rose 0.32 us early after the fast ramp (startup bench, ss at 125 C, extracted core and OTA)
     - The bias lines woke in a chain (NB, then PB from 1 uA, then the sink line, then the tail), so the first stage had no tail current when the start-up released.
     - Second attempt: the pMOS bias line runs at 2 uA, the tail was taken from it again, and the start-up adds current into the sink line until release. The fast ramp then settled 11.6 us after the ramp (schematic OTA).
   * - VREF held at 55% of its final value for 4 us after release, until STARTED fell and the start-up ran again (wave run at ss and -40 C, commit f80ec2c with three Rz units)
     - With the tail back on the pMOS bias line, the tail could again run ahead of the sinks, whose line was still charging, and it charged the fold nodes and the pair's n-well to VDD. Whether that happens depends on the path of the start-up, which a change of Rz altered.
     - Third attempt: the tail is mirrored from the sink line, so it can never lead the sinks, and the start-up's kick into the sink line is 16 uA. The fold nodes then stayed below 0.6 V, and VREF settled 6 us after PD at ss and -40 C, 6.5 us at tt and 8.5 us at ss and 125 C in wave runs of commit 98e71cf with every block as schematic.
   * - Phase margin 50.3 degrees at ss, -40 C and 1.62 V with low resistance (make crossings on commit c613a20)
     - The Miller zero resistor of two units sat too low for the fast crossover that low resistance gives.
     - Three Rz units. In `signoff sim` loop runs at PTAT 0 the margin rose by 7 to 10 degrees, to 57.7 degrees at that crossing and 65 degrees at ss, -40 C.
   * - VREF peaked at 1.02 V after the dip to 1.0 V and READY rose 8 us early (startup bench, ss at 125 C)
     - Each sink carried 2.5 uA against a 4 uA tail. Driven hard, one side of the fold ran dry and the pair's overflow went to the other side, so S1 slewed at only 1 uA through the Miller capacitor, and VG took 13 us to come back up from ground.
     - Sinks of 3.5 uA, so that each carries nearly the whole tail, and a pMOS load of 1.5 uA. In a dip run at ss and 125 C the peak fell to 0.73 V and VREF settled 4 us after VDD returned.
   * - VREF peaks above 0.75 V in two start-up cases (startup bench, CI run of commit cada979: 0.77 to 0.92 V after the 3 us PD pulse at -40 C, 0.81 and 0.90 V at tt and ff after the dip to 1.0 V at 125 C; CI run of commit 98e71cf: 0.82 to 1.08 V and 0.81 and 0.84 V)
     - In the dip STARTED falls, so the VG sink and the boost into S1 return while the output device has no headroom, and VG is left near ground. When VDD comes back the mirrors see nearly all of it across VSG until the OTA, slewing at about 3 uA into 14.6 pF, lifts VG again. The PD-pulse case was read only as VREF, STARTED and READY waveforms, and its cause was not analysed further.
     - Not fixed. READY is low while either peak lasts, and the startup row is met in every case. One attempt is recorded: a VG sink of 4 uA in place of 8 uA raised the peaks to 1.17 V (ff, -40 C), 0.95 V (ff, 125 C) and 0.86 V (tt, 125 C) in `signoff sim` startup runs on a copy of commit c613a20.
   * - STARTED falls for about 0.14 us, 1.2 us after it first rises (copy of the wake-up deck at tt, PTAT 8, every block as schematic, commit 98e71cf)
     - After the release VREF sags while the first stage settles, and the sensing current dips under the lower threshold of the detector.
     - Not fixed. The sequencer restarts its count, so READY comes one or two clock cycles later and is never early. The wake-up row is met at 14.0 us.
   * - Line regulation read 0.141 mV, which signoff took for a unit error (trim bench, tt)
     - The new OTA rejects the supply by about 60 dB at low frequency.
     - The trim bench lists line_mv under as_printed.

3. Output noise
===============

The noise stretch row was given three recorded attempts. Each figure is the noise bench at tt and PTAT code 8 unless stated.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Attempt
     - OTA
     - Noise
     - Loop margin
   * - 1
     - Symmetric first stage (pMOS pair, nMOS mirrors folded onto a pMOS mirror), single mirror devices of L = 20, 2 uA a side
     - 171 uVrms
     - 52 degrees
   * - 2
     - As 1, with every nMOS mirror device two L = 20 devices in series and a pMOS fold mirror of 16 by 4 um
     - 143 to 147 uVrms
     - 36 to 38 degrees
   * - 3
     - Folded cascode, 2 uA a side, sinks of three L = 20 devices in series, pMOS load of 0.5 uA (later 1.5 uA with 3.5 uA sinks, for the slew)
     - 124 uVrms, and 130 uVrms (124 at ss, 139 at ff) in its final form in the CI run of commit 98e71cf
     - 66 degrees or more at every corner in that run

Attempt 3 is kept, because it holds every binding row with the most margin. In a `signoff sim` noise run at tt on commit 6df81bd (core extracted, OTA schematic, load of 0.5 uA), the input pair gives 48 uVrms, the NB bias diode 28 uVrms through the second-stage sink, the pMOS load 30 uVrms, the sinks about 45 uVrms and the core mirrors and pair most of the rest. The stretch row stays missed at 124 to 139 uVrms, and it is listed in signoff/pending. The levers left are a longer NB diode and second-stage sink, which slowed the wake-up when tried because the start-up's VG sink shares that line, and more current in the input pair, which the supply row allows only in part (35.8 uA at PTAT 15 against 40 uA in the same run).

4. Failures met in the model and the sequencer checks
=====================================================

Each failure below was met while building the real-number model and the sequencer testbench. The runs named are `signoff sim` runs on 2026-12-23 with the core and the OTA extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Model error 1.77 mV at tt against the 2 mV limit, the model above the transistors at mid temperatures (model bench)
     - The slope factor n was fitted as a line in temperature through three points that lay on a curve (1.835, 1.791 and 1.783 at -40, 45 and 125 C).
     - n is a parabola about 27 C, as VGS is. The bench read 0.69 mV at tt and ss and 0.86 mV at ff.
   * - The model's STARTED 1.5 us after PD at tt, although the sequencer counts from 3.0 us (model bench)
     - STARTED falls once for about 0.14 us after its first rise (section 2), and the sequencer restarts its count there.
     - The model bench takes STARTED at its last rise and prints the first rise apart. The release level and the settling time are taken from the last rise too.
   * - VREF still at its final value after a PD pulse of 7.7 ns, so the half-discharge case failed at tt (seqbench)
     - The model advanced its state only every 10 ns step, so a PD pulse shorter than a step went unseen.
     - The model also advances at once on every PD and VDD edge, integrating the interval before it in the state that held during it.

5. Failures met in the sign-off repairs and the shifted-threshold mode
======================================================================

Each failure below was met while making the benches short and true, fixing the start-up and power-down behaviour and adding the shifted-threshold mode. The runs named are `signoff sim` runs on 2026-12-23 with the core and the OTA extracted and the start-up and power-down stage as schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Each start-up run took 12 to 15 minutes against its 20-minute time-out, and a slower machine missed it in every run (startup bench)
     - One 1.33 ms transient ran the five cases in turn at a 20 ns step, and its 1 ms supply ramp alone was three quarters of it. Each time point costs about 4 ms on the extracted core and OTA, whatever the circuit is doing.
     - One deck a case under benches/startup, each 41 to 87 us long, and a slow ramp that creeps at about 3 mV/us from 0.8 V at a 100 ns step. The cases from zero and residual charge form the startup bench and the dip and PD pulse the brownout bench, so that they run on separate workers.
   * - READY counted as early by 0.32 us during the fall of the dip and by 20 ns at the rise of PD (startup bench, tt at -40 C, first cut of the case decks)
     - VREF follows a supply that falls at 0.4 V/us while VDD is still in range, and it falls within a few ns of PD while READY follows the RTL 21 ns later.
     - READY is judged from the event that ends each disturbance, as before the split, and the bench comment says why.
   * - The power-down current, 0.18 to 0.24 uA, was the mean of an alternating current of about 2 uA (powerdown bench)
     - Under the trapezoidal rule the supply current rang from step to step after PD rose, and the bias lines NB, NS and PB, cut only at their source, leaked their gate charge through mirrors of up to eight times.
     - Clamps of W = 1, L = 1 on NB, NS and PB in the power-down stage, and the gear method in the bench. At ff, 125 C and 1.98 V the mean from 20 to 45 us after entry fell to 7.5 nA and the static current is 3.5 nA. The OTA's PT line needs no clamp, because with NS at VSS its tail has no path to VSS.
   * - An operating point of the trim search at ss lay 0.9 mV off its curve, and others ended with STARTED above VDD and INJ 10 mV below VSS (trim bench)
     - Where Newton failed, ngspice's transient fallback ran 10 us under the trapezoidal rule. Its end was a snapshot, halfway through the release at ss or ringing step to step at ff, and not a DC solution. A 100 us fallback by the gear method gave clean logic levels, but without gmin and source stepping it stopped on "timestep too small" at ss and 85 C, and with them the search took 9 minutes at ff.
     - Each point is the end of a wake-up from power-down, 40 us long, by the gear method, and must have settled to 5 uV over its last 10 us with every start-up logic node within 5 mV of its rail. 60 us gave the same curve within 1 uV. The ss TC fell from 36.26 to 26.59 ppm/C, within 2% of the held-out 26.2 to 27.1 ppm/C.
   * - A DC sweep of temperature or supply re-solved every point from nothing (test decks at ff)
     - Newton does not converge from the neighbouring solution on the extracted macro, even 1 C or 20 mV away, so ngspice falls back to a new operating point at each step.
     - The 5 C check of the trim bench is a list of settled points like the others, and the PTAT search walks downhill from code 8 instead of trying all 16 codes, which cut the trim bench from 9 minutes to about 3.5.
   * - The loop bench read its margin on a macro that was off, VREF 0.6 uV and STARTED low (loop bench, 7 of 9 runs)
     - With the new start-up, Newton converges on the state with no core current as readily as on the running one, and the earlier start-up had only hidden that state from it.
     - The loop, psrr and noise benches take their operating point from a 200 us transient that wakes the macro (optran 0 0 0 in the deck) and print it, and their post scripts fail unless it is the running state.
   * - Operating points of the loop and psrr decks with the core off and VG held up on the sink, and one with the core at about a fifth of its current and STARTED high (loop and psrr benches, before they took their point from a wake-up)
     - Before RUN rose nothing pulled S1 up, so the start-up could hold VG with the core off. Once released, the detector's falling level of half its rising level lay below the current of that partial state, so it could stand with STARTED high.
     - The start-up's regulation of S1 waits for RUN, a weak pull-up of about 1 uA holds S1 before it, and once released the detector falls at about 0.4 of the final sense current. The start-up, brownout and wake-up cases still rose once at every corner.
   * - The shifted bench was the longest run of the CI run, 248 to 279 s with eight workers busy
     - One run trimmed the part and then ran both directions of the shift in turn.
     - The rows name the direction through shift_sign, so each run trims and takes one direction, 168 to 205 s in the CI run of commit 832369e.
   * - STARTED fell and fired again 1.2 to 1.7 us after its first rise in every wake-up, VREF peaked at 0.64 to 0.91 V after the dip, and the slow ramp with PD low released four times near 1.39 V (wakeup and startup benches)
     - The S1 boost, the VG sink and the sink-line kick stopped at the release, while the sink line (about 19 pF from 2 uA) was still far below its level, so the OTA was starved and the sensed current fell under the lower threshold. In the dip the start-up returned and left VG near ground while VDD came back.
     - The start-up now holds the core near three quarters of its current with the taps shorted and S1 set from the sensed current, stops the sink-line kick on a replica of the line's own diode, hands over to the OTA after a timer of about 2.5 us, and raises STARTED then. The VG sink fades with the sensed current. An undervoltage lockout in the power-down stage puts the macro in its power-down state below about one mirror VSG, so that a dip ends as a wake-up. Every case at every corner rose once, with VREF at most 0.510 V in the start-up and brown-out cases and 0.540 V in the wake-up.
   * - VREF moved by 3.29 to 3.44% under the threshold shift against 2% (shifted bench)
     - The CTAT term is VGS of MN1, which moves by the nMOS shift. At the zero-TC point VREF is R2/R1 times the extrapolated VGS of about 0.73 V, so it moves by 25 mV over 0.73 V, 3.4%, whatever the resistor and device sizes. The mirrors and the OTA take the pMOS shift in common mode.
     - Not fixed after three recorded attempts (section 6). The row shift_vref is listed in signoff/pending with its best figure.
   * - The pMOS shift parameter of -20 mV moved a minimum-size pfet_01v8 by about 91 mV (shifted bench, probe decks)
     - The kit scales its global threshold parameters by the device's width and length. At the core's finger sizes (10/2 nMOS, 10/16 pMOS) the shift is within 2% of the parameter, at W = 1 and L = 0.5 it is 1.5 times (nMOS) and 1.7 times (pMOS).
     - The bench reads the shift on devices of the core's sizes and fails unless it arrives within 20% with the intended sign. The datasheet states that smaller devices shift further.

6. Shifted-threshold attempts
=============================

VREF follows a threshold shift almost in proportion, because its falling term is the VGS of MN1. With the PTAT current trimmed to cancel the slope of that VGS, VREF equals R2/R1 times the VGS extrapolated to 0 K. On the schematic at tt and 20 C, VA is 0.477 V and falls by 0.905 mV/K, which extrapolates to about 0.74 V. A 25 mV higher nMOS threshold therefore moves the trimmed VREF by about 3.3%, whatever the device sizes and resistor ratios. The same holds for any sum of MOS gate voltages and thermal voltages, because every MOS VGS extrapolates to at least its threshold at 0 K. The pMOS shift reaches VREF only through the mirrors and adds little.

Three changes to the core were simulated with the shifted bench at tt on 2026-12-23 (`signoff sim` of a copy of the configuration with the core as schematic, so that an edited netlist is simulated). The table gives each against the core as it stands, simulated the same way.

.. list-table::
   :header-rows: 1
   :widths: 30 22 14 14 20

   * - Change
     - Reason
     - Trim codes, PTAT and output
     - VREF change, raised and lowered
     - Other shifted figures
   * - None (schematic of the drawn core)
     - reference
     - 9, 4
     - 3.290%, 3.287%
     - TC 29.74 and 30.63 ppm/C, one rise, margin 69.09 degrees or more
   * - R1B at 9/8 of R1A (23 5/8 units, tap at 13/21), R0 fixed part 7.5 units, R2 six units longer
     - MN2 then carries more current than MN1, so a higher threshold takes more current from MN1, lowers the ratio of the pair's currents and the PTAT current with it, the mechanism of the TID-tolerant bandgap paper, Section V
     - none
     - not measured
     - The bench stopped in the PTAT search, because at -40 C the core lost its balance and VREF still moved 45 mV in the last 10 us. At fixed codes (PTAT 4, output 4) VREF moved about 3.0% at 20 C, with the TC curve falling away at -40 C.
   * - Weak-inversion pair twice as wide at the same 10 by 2 um finger
     - deeper weak inversion, with the kit's size-dependent shift unchanged
     - 13, 4
     - 3.311%, 3.309%
     - TC 35.24 and 36.19 ppm/C, one rise, margin 68.94 degrees or more
   * - R1B at 17/16 of R1A, R0 fixed part 6.5 units, R2 two units longer
     - as the first change, at the largest ratio that kept the core balanced from -40 to 125 C
     - 11, 3
     - 3.280%, 3.282%
     - TC 25.45 and 23.43 ppm/C, one rise, margin 69.39 degrees or more

The unequal R1 strings help only with MN1 close to starving. Sweeps of the whole macro at fixed codes, outside the bench, reached about 1.5% at R1B of 1.3 times R1A, but with a TC of about 1800 ppm/C or with no operating point at all. The best trimmed figure is 3.28% at tt, against 3.29% for the core as it stands, so none of the changes was taken into the drawn core. The 2% row is out of reach for a core whose falling term is a MOS gate voltage. It would take a falling term that does not follow the MOS threshold, such as the emitter-base voltage of a vertical PNP, at the cost of the all-MOS core, and that was not simulated. The row stands in signoff/pending with the figures of the CI run.

7. Failures met in drawing the hard macro
=========================================

Each failure below was met while drawing the start-up block, the power-down stage and the top cell, in `signoff run` of the leaf or macro configuration or in `signoff sim` runs of one bench at one corner on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - LVS of the first top cell found 99 nfet_01v8 against 77 and 145 nets against 99, and the core's 10 um pair fingers came out 9.99 um wide (signoff/corvane_macro.toml)
     - Magic names each generated device cell with a pseudo-random suffix that repeats from run to run, so the leaf scripts, which run one after another in build/layout, wrote different devices under the same cell names. Each leaf's own GDS was right, but the top cell reads the leaves' .mag files and took whichever device cell had been written last.
     - Every generated cell is renamed after the leaf that owns it (tcl/layout_rows.tcl). The top cell then matched 282 devices and 12 ports.
   * - DRC of the top cell found via2 enclosure faults at the two tap straps (KLayout via2.5, Magic via2.4a)
     - The second-metal stub from the core's left edge ended at the centre of its via, and the riser above it was 0.4 um wide.
     - The stub runs 0.3 um past the via and a third-metal pad of 0.5 by 0.6 um covers it.
   * - The trim, model and shifted benches stopped with "a measure failed" at ss (signoff sim on commit 35a3c6b)
     - With the four leaves extracted, ngspice reported that dynamic gmin stepping had failed before true gmin stepping converged, and the check for a failed measure took any line that ended in "failed".
     - Only a line of ngspice's own failed meas counts (tests in tests/test_model.tcl). The three benches then met their rows at ss.
   * - The start-up bench took 263 s at ff, against about 300 s for the longest run (signoff sim on commit 35a3c6b)
     - With the start-up block and the power-down stage extracted, the slow supply ramp took 150 to 170 s of it, after the fast ramp and the residual case.
     - The slow ramp is a bench of its own (creep) with its own three rows, at the start-up bars.
   * - The release-level bench of the start-up block read a false point in a DC sweep and 6% high in a fast transient (signoff/corvane_startup.toml)
     - The DC sweep took 100 s and landed with HOLD already low. At 1 mV/us the wiring on the detector input delayed RUN.
     - A coarse pass at 2 mV/us finds where RUN switches, and two passes at 0.1 mV/us around those points read the rising and falling levels. A full sweep at 0.1 mV/us gave the same 136.9 nA at tt.
   * - The planted fault that leaves out the VG pull-up no longer reached the simulations
     - The macro simulates the drawn power-down stage, and the fault patched only its schematic.
     - The patch removes the device from the schematic and the layout script, and its entry rebuilds the layouts.

8. Failures met in the filtered output
======================================

Each failure below was met while adding the output filter, in `signoff run` of the filter leaf's configuration or in `signoff sim` runs of one bench at one corner on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - LVS of the drawn filter leaf failed on its four MIM capacitors (signoff/corvane_filter.toml)
     - Magic extracts a MIM capacitor with its top plate first, and the schematic listed VSS first, so LVS read VSS as the top plate.
     - The schematic lists VREF, the top plate, first, as the OTA's Miller capacitor does. The kit's model is the same either way round.
   * - The noise bench read 39 mV between VREF and VRAW at the filtered operating point at tt
     - The operating point was the end of ngspice's transient fallback (optran) with FILTER high, which charges VREF through RF for only 200 us, about 2.5 time constants. It is not a DC solution.
     - The wide-band point comes first from the wake-up transient. The DC offset comes from a DC sweep of the mode select, which solves each step from the one before (4 uV at tt). The filtered point for .noise and .ac comes from a transient fallback of 1 ms, about ten RF CF time constants, because Newton, gmin and source stepping all failed on it at ss. Both must hold the same core tap as the wide-band point within 50 uV (points::check_mode_states, with tests).
   * - The transient fallback of 1 ms made the noise bench take 293 s at ss in the CI run of commit 93fda04, against 300 s for the longest run
     - The fallback's step of 100 ns, which the wake-up transients use, held ngspice to 10 000 steps through the slow charge of CF.
     - Steps of 1 us gave the same operating point to 1 uV in 6.7 s against 55 s at ss, so every fallback of the AC and noise benches takes them.
   * - VREF minus VRAW at FILTER's rise read 0.46 mV at ss against 0.5 mV
     - The first sample after FILTER crossed half its supply already held the charge that the bypass injects as it opens, which moves VRAW by about 0.2 mV for a few hundred ns.
     - The catch-up is read at the start of FILTER's edge, the last sample at or below a tenth of its supply (measure::edge_start, with tests), and is about 1 uV there. The injected step is the filter_step row's.
   * - The close of the bypass after the filtered charge kick read a 0.54 mV step in the mode-change bench at tt
     - VREF still held about 0.8 mV of the 10 fC kick 20 us after it, and closing the bypass returned VREF to VRAW at once.
     - That close is printed but left out of filter_step, whose steps come from the closes and opens with VREF on VRAW.
   * - Start-up and brown-out recovery took about 2.4 us longer at tt and 3.2 us longer at ss than before the filter (17.36 us at ss, 125 C against 20)
     - During a wake-up the bypass conducts, so CF and the 2 pF load sit on the core's tap, whose output resistance is about 100 to 180 kohm.
     - No change. The rows keep a margin of 2.6 us, and CF is at the small end of its budget.
   * - With LOWNOISE high the creep case at ss missed the start-up bar at -40 and 125 C (READY high with VREF 0.6% low when VDD reached 1.62 V, signoff sim on 2026-12-24), and met it at tt and ff
     - The macro releases at about 1.45 V while the supply still creeps, and below 1.62 V the core tap follows the supply by about 40 mV/V. The filter engages 8 cycles after READY and VREF then lags the tap by RF CF, about 94 us at ss.
     - Not fixed, one attempt. The creep row runs with LOWNOISE low, as a mode register holds it out of reset, and the case with LOWNOISE high stays as the make target creep_filtered, listed in signoff/pending. It ran in CI at ss in the CI run of commit 1860744 (1000 us, both temperatures) and left CI to keep it within 25 minutes. The datasheet asks for LOWNOISE to be set once VDD is in range.
