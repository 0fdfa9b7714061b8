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
     - Longer load, larger pair, then load degeneration. The bench now reads 3.1 to 3.5 mV.
   * - Power-down current 0.62 uA at ff, 125 C (powerdown bench)
     - Minimum-length inverters in the core, start-up and PD blocks leaked about 0.2 uA each.
     - Every inverter inside the macro has L = 0.5 um. The bench now reads 8 nA.
   * - Phase margin 30 degrees at tt (loop bench)
     - A Miller capacitor of 1.8 pF and a 5 uA second stage against a VG line of about 13 pF.
     - Miller capacitor of 4.6 pF and a 10 uA second stage. The bench now reads 60 degrees or more.
   * - STARTED 13.8 us after PD at tt and 22 us at ss (wakeup bench)
     - The Miller capacitor limits the VG slew to Itail/Cc, and the fall of VG drags S1 below ground. A 4 uA sink on VG lost to the 10 uA second-stage load.
     - The start-up pushes about 4 uA into S1 until release. STARTED now comes 2.5 to 5 us after PD.
   * - One mismatch sample read VREF 123 mV (mismatch bench, operating point)
     - The operating point landed on a false state that the part does not reach from power-down. A wake-up transient of the same sample gave 504 mV.
     - The mismatch bench takes VREF after a wake-up from power-down.
   * - Output noise 224 uVrms at tt (noise bench)
     - The OTA load mirror gave two thirds of the noise power.
     - Degeneration of about 300 kohm on each load device, 151 uVrms. The stretch row is still missed.
   * - The trim search lost a point (trim bench)
     - ngspice wrote its messages and the point lines into one file, and a message split a line.
     - Messages go to a file of their own.
   * - The start-up run did not start at -40 C (startup bench)
     - The operating point with VDD at zero did not converge.
     - The run starts from all nodes at 0 V, which is the true state with VDD at zero.
   * - READY early after a 1.0 V brown-out at 125 C (startup bench, full run)
     - The release threshold follows VDD through the OTA bias, so the detector releases at 1.0 V.
     - Not fixed yet, listed in signoff/pending.
