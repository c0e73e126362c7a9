Wake-up from charged offset capacitors
======================================

The offset capacitors are shorted in power-down, so a wake-up should not depend on what they
held before. ``make wakeup-ic`` checks this at typical (tt, 3.3 V, 27 C). It runs the wakeup bench
twice, with the top plate of every offset capacitor of both halves set by ``.ic`` to 0 V and then
to VDD at the start of the supply ramp, and applies the bench's own post script.

Results of the run of 2026-12-24, with the circuit as committed here:

.. list-table::
   :header-rows: 1

   * - capacitors at the start
     - wake-up to 0.5 mV
     - READY after PD release
     - largest OUT pin current before release
     - analysis time
   * - 0 V
     - 9.59 us
     - 9.35 us
     - 37.8 uA
     - 74 s
   * - VDD
     - 9.59 us
     - 9.35 us
     - 37.8 uA
     - 92 s

Both wake-ups meet the 20 us limit and come within 0.1 us of the bench's own run from a plain
ramp on the extracted half (9.68 us), because the power-down shorts empty the capacitors long
before PD falls. The pin current is the peak that the project row ``wakeup_out_idle`` misses in
every run. This run takes the half as a schematic, and which of the two nanosecond spikes sets
it, at PD's fall or at the start of the joint zeroing, was not read from its record (Design
failures, "Cc kicked the idle output at wake-up").
