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
     - PD clamps the OTA first-stage output (S1) to VSS.
     - powerdown bench, entered from a running state and averaged from 20 us later, and a second macro that starts in PD.
   * - F4
     - The mismatch budget missed MP1 against MP2 and the tap ratios, so the true sigma was 4.3 to 4.6 mV.
     - serious
     - Mirrors of 480 um2, MN units of 240 um2, input pair of 960 um2 each with wide unit resistors in its sources, degenerated OTA load.
     - mismatch bench, 30 fixed seeds (3.34 mV at tt in the CI run of commit f5167b9); make mismatch300 (totals only, the contribution of each source comes later).
   * - F5
     - Trim switches with gates at VDD give line errors of 7 to 27 mV.
     - serious
     - R0 switches of 36 um at L 0.15 near 0.45 V (44 ohm at ss, -40 C and 1.62 V). The output trim is a tap select of nMOS pass devices that carry no DC current.
     - trim bench (line worst over -40, 27 and 125 C). The trimlines run comes later.
   * - F6
     - READY cleared only by PD stays high after a power-up with PD low or a brown-out.
     - serious
     - Sequencer reset asynchronously while PD is high or STARTED is low, released synchronously.
     - startup bench with the sequencer in d_cosim, met at every corner in the CI run of commit f5167b9 after two attempts (see the design notes); tests/test_seq_cosim.tcl. The Icarus reset test comes later.
   * - F7
     - VG slews from VDD at 0.1 to 0.3 V/us, so READY comes late at ss and -40 C.
     - serious
     - The start-up pushes about 4 uA into S1 until release, beside the injection into TAPA, and the OTA tail carries 2 uA with a degenerated pair.
     - wakeup bench prints the STARTED time at PTAT 0, 8 and 15. The slowslew run comes later.
   * - F8
     - COUNT = 0 raises READY while VREF is near half its final value.
     - serious
     - COUNT = 0 stays legal and the port table says so.
     - the count run and the sequencer bench cases at COUNT 0, 1 and 15 come later.
   * - M1
     - The OTA tail has 0.04 to 0.09 V left at ss, -40 C and 1.62 V.
     - minor
     - Input pair in weak inversion with its n-well tied to the common source.
     - wakeup bench prints tail_vsd_v (0.19 V at ss in the CI run of commit f5167b9). The crossings run comes later.
   * - M2
     - The white noise floor was 72 to 86 uVrms against the 100 uVrms stretch row.
     - minor
     - OTA load degenerated (100 kohm each at this revision).
     - noise bench prints each contribution. The stretch row is missed (191 uVrms at ff in the CI run of commit f5167b9).
   * - C1
     - Start-up can release in the core's dead zone, where a normal OTA offset turns the core off again.
     - serious
     - The detector now trips on an nMOS threshold, which falls with temperature and process as the dead zone does, and no longer follows VDD. Release measured at 33% to 53% of the final current at PTAT 0, 8 and 15 at every corner.
     - 300 mismatch samples woken from power-down at each corner, every one started (make mismatch300). The run with forced 3-sigma offsets of both signs is listed as startup_offset_cases in signoff/pending.
   * - C2
     - PD held high until a supervisor that itself needs VREF reports VDD good can release too early or never.
     - serious
     - PD must come from a power-on reset that uses neither VREF nor READY and releases once VDD is at least 1.62 V, stated in the port table.
     - startup bench models that reset.
   * - C3
     - Rows required on the extracted layout pass on schematics, and 1 pF more on the taps costs over 4 degrees.
     - serious
     - An analog configuration for the drawn core and OTA, with trim and loop on the extracted netlists.
     - comes with the layout (analog_extracted_rows in signoff/pending).

2. Open at this revision
========================

The output noise stretch row is missed, because the degenerated input pair and the less degenerated load that the brown-out fix needed added noise. Start-up with forced offsets of both signs, the long runs, the model, the sequencer checks and the layout are listed in signoff/pending.
