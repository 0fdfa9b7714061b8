=====================
Corvane design review
=====================

1. Findings
===========

The plan was reviewed before design by working concrete cases through it, and a second review of the plan added cases C1 to C3. The table below keeps each finding, its severity, the fix taken and the bench, test or make target that covers it. Items that come with later work say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - An even PTAT and CTAT split is not zero-TC in this kit, so code 8 gave +500 to +700 ppm/C and VREF near 0.52 V.
     - serious
     - Split near 0.7 to 1. R1 is 21 units with the tap at 13, R0 is 6.375 units at code 8 and R2 is 14.125 units to VREF at output code 4.
     - trim bench prints the chosen codes (8, 9 and 7 at tt, ss and ff in the CI run of commit f5167b9), wakeup bench holds vref_typical.
   * - F2
     - A loop broken by an L-C break at the OTA output loses the VG line and tap poles and reads about 60 degrees on a loop of 33 to 44.
     - serious
     - Tian's double injection between the OTA output and the VG line, every node intact.
     - loop bench at PTAT 0, 8 and 15 at every corner; the two-pole RC case in tests/cases. The transient step whose overshoot agrees with the margin comes later.
   * - F3
     - On PD entry the Miller capacitor kicks the second-stage gate up, and that stage fights the VG pull-up.
     - serious
     - PD clamps the OTA first-stage output (S1). Since the OTA rework the output device is a pMOS from VDD, so S1 is held at VDD, which keeps it off.
     - powerdown bench, entered from a running state and averaged from 20 us later, and a second macro that starts in PD.
   * - F4
     - The mismatch budget missed MP1 against MP2 and the tap ratios, so the true sigma was 4.3 to 4.6 mV.
     - serious
     - Mirrors of 480 um2, MN units of 240 um2, input pair of 960 um2 each with wide unit resistors in its sources, degenerated OTA load.
     - mismatch bench, 30 fixed seeds (4.34 mV at tt in the CI run of commit 98e71cf); make mismatch300 (totals only, the contribution of each source comes later).
   * - F5
     - Trim switches with gates at VDD give line errors of 7 to 27 mV.
     - serious
     - R0 switches of 36 um at L 0.15 near 0.45 V (44 ohm at ss, -40 C and 1.62 V). The output trim is a tap select of nMOS pass devices that carry no DC current.
     - trim bench (line worst over -40, 27 and 125 C); make trimlines (at most 0.88 mV, Corvane long runs, section 8).
   * - F6
     - READY cleared only by PD stays high after a power-up with PD low or a brown-out.
     - serious
     - Sequencer reset asynchronously while PD is high or STARTED is low, released synchronously.
     - startup bench with the sequencer in d_cosim, met at every corner in the CI run of commit f5167b9 after two attempts (see the design notes); tests/test_seq_cosim.tcl. The seqreset bench starts the RTL in Icarus from PD high and from PD and STARTED low, and its planted fault, a clear on PD alone, leaves READY unknown. The seqbench bench takes VDD below VDD_RUN during a count and with READY high.
   * - F7
     - VG slews from VDD at 0.1 to 0.3 V/us, so READY comes late at ss and -40 C.
     - serious
     - Until release the start-up pushes about 4 uA into S1 and sinks about 8 uA from VG, beside the injection into TAPA. The OTA tail carries 4 uA.
     - wakeup bench prints the STARTED time at PTAT 0, 8 and 15; make slowslew and make fastslew (wake-up 13.0 and 14.0 us at ss, Corvane long runs, section 8).
   * - F8
     - COUNT = 0 raises READY while VREF is near half its final value.
     - serious
     - COUNT = 0 stays legal and the port table says so.
     - make count (least safe COUNT 3 at ss and -40 C, 1 at ff and 125 C, Corvane long runs, section 8); the seqbench bench checks READY on edge 3 + COUNT at every COUNT, and VREF within 0.5% while READY is high from COUNT 3 up.
   * - M1
     - The OTA tail has 0.04 to 0.09 V left at ss, -40 C and 1.62 V.
     - minor
     - Input pair in weak inversion with its n-well tied to the common source.
     - wakeup bench prints tail_vsd_v (0.19 V at ss in the CI run of commit 98e71cf); make crossings (every row met, Corvane long runs, section 8).
   * - M2
     - The white noise floor was 72 to 86 uVrms against the 100 uVrms stretch row.
     - minor
     - OTA load degenerated (100 kohm each at this revision).
     - noise bench prints each contribution. The stretch row is missed (191 uVrms at ff in the CI run of commit f5167b9).
   * - C1
     - Start-up can release in the core's dead zone, where a normal OTA offset turns the core off again.
     - serious
     - The detector trips on an nMOS threshold, which falls with temperature and process as the dead zone does, and no longer follows VDD. The wakeup bench prints the release point, 0.51 to 0.68 of the final VREF in the CI run of commit 98e71cf.
     - make startup_offsets with forced offsets of 1.446 mV of both signs at PTAT 0 and 15, ss at -40 C and ff at 125 C: every case started and READY was never early (Corvane long runs, section 8). make mismatch300 wakes 300 mismatch samples from power-down at each corner.
   * - C2
     - PD held high until a supervisor that itself needs VREF reports VDD good can release too early or never.
     - serious
     - PD must come from a power-on reset that uses neither VREF nor READY and releases once VDD is at least 1.62 V, stated in the port table.
     - startup bench models that reset.
   * - C3
     - Rows required on the extracted layout pass on schematics, and 1 pF more on the taps costs over 4 degrees.
     - serious
     - The core and the OTA are drawn, each with a configuration of kind analog, and the models configuration simulates both extracted in every bench. The taps carry at most 0.5 pF of drawn wiring by a project row.
     - signoff/corvane_core.toml and signoff/corvane_ota.toml; the tap_wiring row (0.149 pF) and every binding row on the extracted core and OTA in the CI run of commit 98e71cf.

2. Findings on the first circuit and the layout plan
====================================================

The first whole circuit was reviewed as netlists and waveforms (R1 to R5), and the plan for its layout and later work was reviewed by working cases by hand (L1 to L5). The table below keeps each finding with its fix and the bench, test or make target that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VREF amplified supply ripple above the loop crossover (+5.5 dB at 100 kHz and 1 MHz at tt, +7.4 dB at 100 kHz at ss), in the band where the buck switches.
     - serious
     - OTA output referred to VDD: folded-cascode first stage with its load at VDD, pMOS second stage from VDD.
     - psrr bench at PTAT 0, 8 and 15 at every corner, printing PSRR at 1 kHz, 100 kHz, 1 MHz, at the crossover and the worst from 10 Hz to 10 MHz.
   * - R2
     - Output noise 191 uVrms against the 100 uVrms stretch row, about 90% from the OTA.
     - minor
     - Source resistors of the pair removed, 2 uA a side, long stacked sinks on a bias line. Three recorded attempts leave 120 to 132 uVrms.
     - noise bench with its contributions; the attempts are in the design notes, and the miss is listed in signoff/pending.
   * - R3
     - VREF peaked at 1.6 to 2.6 times its final value in every start-up case.
     - minor
     - The slew boost into S1 and a VG sink are released with the injection, and the pMOS output device is alive during the final approach.
     - wakeup and startup benches print vref_peak_v; make slowslew and make fastslew. The peak that stayed above 0.75 V after a short PD pulse at -40 C and after the brown-out dip at 125 C is finding V5 of section 3.
   * - R4
     - The release point in the README came from decks that the project did not hold.
     - minor
     - The wakeup bench prints VREF at the STARTED edge over its final value.
     - wakeup bench, release_fraction at every corner and PTAT code.
   * - R5
     - ngspice stopped once with a time reversal in the Icarus shim of d_cosim.
     - serious
     - The d_cosim output delay (21 ns) is kept above the largest time step (20 ns), so d_cosim never cuts a step back behind an edge that Icarus has passed.
     - startup bench at ss and 125 C on the revision that failed and on this one (design notes); the wakeup bench carries the same setting.
   * - L1
     - A capacitor from VG to VDD cannot reach 0 dB at the crossover.
     - serious
     - As R1.
     - psrr bench, crossover figure beside the loop margin.
   * - L2
     - No check saw the placement of the matched devices.
     - serious
     - The core layout script prints the centroid offsets, and the core configuration holds them to 0.5 um. The planted layout fault moves MN1 off the centre.
     - signoff/corvane_core.toml, rows centroid_pair and centroid_mirror and its fault entry.
   * - L3
     - A sequencer bench that checks the 0.5% band below the least safe COUNT fails correct RTL.
     - serious
     - The band check applies from the least safe COUNT up.
     - seqbench bench, row sequencer_bench, and its planted fault that raises READY one edge early.
   * - L4
     - The mirror pattern A B C C B A A B C is not common-centroid.
     - minor
     - A B C C A B B C A with a dummy finger at each end.
     - centroid_mirror row of the core configuration (0 um as drawn).
   * - L5
     - A reset test that starts with PD high cannot catch a reset on PD alone.
     - serious
     - The reset test also starts with PD and STARTED low.
     - seqreset bench, row sequencer_reset, and its planted fault that clears on PD alone.

3. Findings on the finished specification
=========================================

The revision that built the whole specification was reviewed again, with a clean clone run on another machine and its waveforms read (V1 to V8, from the plan's design review, section 6). The table below keeps each finding with its fix and the bench, test or make target that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - CI failed on a slower machine, because each of the six start-up runs (one 1.33 ms transient with five cases in turn) passed its 20-minute time-out.
     - serious
     - One deck a case under benches/startup, each with its own sequencer and a window as long as its case. The startup bench runs the cases from zero and from residual charge and the brownout bench the dip and the PD pulse, so that they share the workers. The slow ramp creeps at about 3 mV/us with a five times longer step. The trim search walks downhill from code 8 instead of trying all 16 codes, and the shifted bench runs one direction of the shift a run.
     - CI from a clean clone, timed in the README with its longest run.
   * - V2
     - The power-down figure was the mean of a step-to-step ringing under the trapezoidal rule, and the OTA bias lines decayed through their mirrors for tens of us.
     - serious
     - NB and NS are clamped to VSS and PB to VDD in power-down. The powerdown bench integrates by the gear method and prints the mean from 20 to 45 us after entry, the static current, the mean from 5 to 45 us and the charge of the first 10 us.
     - powerdown bench at PTAT 0, 8 and 15 at every corner, row pd_current.
   * - V3
     - One trim point at ss lay 0.9 mV off its curve and raised the ss TC from about 27 to 36.26 ppm/C. It came from a transient fallback that stopped halfway through the release.
     - serious
     - Every point of the trim search, the model fit and the model comparison is the end of a wake-up from power-down, settled to 5 uV over its last 10 us by the gear method, and fails when VREF, STARTED or a start-up logic node is off its level by more than 5 mV. The trim bench also stops when its curve bends more than twice what its bow allows, or when a 5 C sweep at the corner supply gives another box TC. The AC and noise benches take their operating point from a wake-up transient and check it the same way.
     - trim, model, loop, psrr and noise benches; tests of measure::bend_ratio.
   * - V4
     - The README no longer opened with the block diagram and the results.
     - minor
     - The README opens with what the macro is, its block diagram and its table of results, each naming its run and its source.
     - read on a clean clone.
   * - V5
     - VREF overshot to 0.97 to 1.08 V after the 3 us PD pulse, and to 0.64 to 0.91 V after the brown-out dip.
     - serious
     - With the bias lines clamped, a short PD pulse leaves the same state as a long one. The start-up holds the core near three quarters of its current with the OTA's taps shorted and S1 set by the start-up until the sink line and the core's diode node have settled, and an undervoltage lockout puts the macro in its power-down state below about one mirror VSG, so that a dip ends as a wake-up.
     - wakeup, startup and brownout benches, rows vref_peak, vref_peak_startup and vref_peak_brownout (at most 0.6 V).
   * - V6
     - The start-up and power-down stage are not drawn, and Corvane is not yet one drawn macro.
     - serious
     - Both are drawn like the core and the OTA, each with its own analog configuration and one row. The top cell places the four leaves, joins them with straps on fixed tracks, labels the pins at its top edge and writes a LEF, and every bench of the macro simulates the four leaves extracted. The estimated loads between the blocks are sized from the drawn straps.
     - signoff/corvane_startup.toml (release level), signoff/corvane_pd.toml (VREF hold in sleep) and signoff/corvane_macro.toml (DRC, LVS and LEF of the top cell, VREF of the extracted top, tap wiring with the straps, planted strap fault) in CI.
   * - V7
     - Against a peer reference on the same benches, Corvane draws 34 to 36 uA against 2.2 uA and is 85 472 um2 for core and OTA against 6 703 um2.
     - minor
     - Not a fault against the specification. A later revision aims at 20 uA and 40 000 um2 where no binding row pays for it.
     - datasheet, section 4.
   * - V8
     - STARTED fell 1.2 to 1.7 us after its first rise and fired again in every wake-up, because the boost, the VG sink and the sink-line kick stopped at the instant of release.
     - serious
     - As V5. The sink-line kick stops on a replica of the line's own diode, and STARTED rises only after a timer that follows the hand-over. The detector falls at half its rising level while it holds the core, and at about 0.4 of the final sense current once released, so that the core cannot rest at a fraction of its current with STARTED high.
     - wakeup, startup and brownout benches, rows started_once, started_once_startup and started_once_brownout (at most 1 rise), and the shifted bench.

4. Findings on the single-release start-up and the filtered output
==================================================================

The revision with the single-release start-up was reviewed with a clean clone run on a slower machine and runs held outside the project (W1 to W6), and the plan of the filtered output was reviewed by working its limits, errors and mode changes against its budgets (F1 to F7). The table below keeps each finding with its fix and the bench, test or make target that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - A clean clone took 42 min on a machine about three times slower than the one whose CI run the README records, and its longest run took 691 s.
     - minor
     - No design change. The 5 C sweep left the trim bench for a bench of its own (trimsweep), which repeats the code search, so that no run exceeds 300 s on the machine of the recorded run. The rows of the longest benches come first, because sign-off starts the benches in the order of their rows, and the transient fallback of the AC and noise benches takes 1 us steps. The README records the wall time of each bench and of the longest run.
     - CI from a clean clone, timed, in the README.
   * - W2
     - The mismatch row was judged at tt only, while the specification holds every binding row at every corner.
     - serious
     - The lock names tt, ss and ff for vref_sigma, and the project's copy follows it.
     - mismatch bench at three corners in CI.
   * - W3
     - The crossing corners, the forced OTA offsets, the 300-sample wake-ups and the COUNT sweep were last run before the single-release start-up.
     - minor
     - The COUNT sweep (COUNT 0 to 15, both modes) was repeated on this circuit with every leaf extracted. The crossing corners, the forced OTA offsets and the 300-sample wake-ups were not repeated on it, for the time they take, and stay open.
     - doc/long_runs.rst, which names the commit of each run.
   * - W4
     - A DC temperature sweep of the macro lands on false points found by gmin stepping.
     - minor
     - None in the design. Every figure comes from a settled wake-up. The filtered operating point of the noise and psrr benches is solved from the settled wide-band one and must hold the same core tap within 50 uV.
     - trim and trimsweep benches, noise and psrr benches, tests of points::check_mode_states.
   * - W5
     - VREF dipped to -30 to -35 mV about 1 us after PD fell, before STARTED rose.
     - minor
     - None needed for gate loads. CF now sits on VREF through the bypass during every wake-up.
     - wakeup bench, which prints the least VREF (vref_least_v).
   * - W6
     - `make` on a fresh clone stopped because the wake-up run found no layout.
     - minor
     - The main job depends on the layouts that it simulates.
     - `make` on a fresh clone, before `make test`.
   * - W7
     - The model's start-up and discharge defaults were those of an earlier circuit, and no bench ran them, because every bench overrode them.
     - minor
     - Set to the tt fit.
     - model bench, row model_defaults (at most 10% at tt).
   * - W8
     - On the drawn macro, LOWNOISE falling with READY high briefly moves VREF outside 0.5%: the FILTER strap couples onto NB.
     - serious
     - None in the circuit. LOWNOISE falls only while PD is high.
     - None; the modes bench has estimated straps.
   * - F1
     - With a 12 pF CF the bypassed time constant at ss is 1.85 us, and VREF is up to 0.79% off at READY.
     - serious
     - CF is four MIM units of about 7 pF in all, RF is 84 units of res_high_po (8.4 Mohm at tt), and the bypass opens 8 clock cycles after READY from a sequencer output.
     - wakeup bench in both modes at every corner and PTAT 0, 8 and 15 (rows wakeup and wakeup_wideband), filter_rc bench of the leaf (row filter_tau), count long run.
   * - F2
     - A static FILTER pin opens the bypass as soon as PD falls, and READY rises with VREF 8 to 10% low.
     - serious
     - FILTER is a sequencer output, cleared with READY, and the mode is the static sequencer input LOWNOISE.
     - modes bench (LOWNOISE held high through a wake-up and a PD pulse), sequencer testbench and reset test.
   * - F3
     - A final value taken from VREF at the end of a short window hides the settling error of F1.
     - serious
     - Every settling figure takes its final value from VRAW, and VREF minus VRAW at the start of FILTER's edge is a row.
     - wakeup, startup, creep, brownout and count benches, row filter_catchup.
   * - F4
     - The power-down clamp's leakage at 125 C moves the filtered VREF by 0.6 to 1.7 mV through RF.
     - serious
     - The clamp sits on VRAW, and VREF empties through the bypass, which conducts in sleep.
     - noise bench, row filter_leak, and the planted fault pd_clamp_on_vref, caught by it.
   * - F5
     - The step budget when the bypass opens ignores the noise that CF holds at that instant.
     - minor
     - The 0.5 mV budget is for charge injection alone. The held noise is the wide-band output noise from 10 Hz to 10 MHz by .noise, given apart in the datasheet.
     - modes bench (row filter_step), noise bench (held_noise_uvrms).
   * - F6
     - A supervisor that kicks 17 to 35 fC back onto VREF moves it by 1.2 to 2.5 mV for about 100 us in the filtered mode.
     - minor
     - The datasheet gives the largest charge that a load may return in the filtered mode.
     - modes bench, 10 fC in both modes.
   * - F7
     - RF over an n-well at VDD would limit the rejection to about 30 dB.
     - serious
     - RF is drawn over the substrate inside a VSS ring, apart from the NAND's well, and CF's bottom plate at VSS sits over it.
     - psrr bench on the extracted leaf, row psrr_filtered (at least 40 dB from 100 kHz to 10 MHz).

5. Open at this revision
========================

The shifted-threshold row shift_vref is missed after three recorded attempts, because the VGS-based CTAT term moves VREF by the threshold shift over the extrapolated VGS (Corvane design notes, section 6). The creep case with LOWNOISE high misses the start-up bar at ss after one attempt (Corvane design notes, section 8). Both are listed in signoff/pending. The output noise stretch row of the specification is met by the filtered output, and the wide-band output misses the project's own stretch row. The crossing corners, the forced OTA offsets and the 300-sample wake-ups of W3 were not repeated on this circuit.
