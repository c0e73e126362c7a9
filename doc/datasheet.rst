danpong datasheet
=================

danpong is a rail-to-rail operational amplifier for IHP SG13G2 that removes its own offset by
ping-pong auto-zeroing (Opris and Kovacs, A Rail-to-Rail Ping-Pong Op-Amp, section II). It is
delivered as a hard macro and is meant to buffer microcontroller pins into an ADC as a unity-gain
follower, with low distortion from 0.1 V to VDD - 0.1 V on a 3.3 V supply.

The amplifier contains two identical halves. While one half carries the signal, the other shorts
its inputs and stores its own offset on two offset capacitors, one for its nMOS-input and one for
its pMOS-input transconductor, so both input pairs are nulled separately and the offset step that
a plain rail-to-rail stage shows at its crossover is removed. Every 2.5 us the halves swap. Both
halves drive one class-AB output stage with Miller compensation. Each half steers its tail
current between its nMOS and pMOS pairs, which keeps its gm, and so the follower's bandwidth,
nearly flat over the input range. That flat bandwidth is what keeps THD low near the rails.

A small sequencer on the 1.2 V core supply divides the 1.6 MHz clock into the four
non-overlapping switch phases (200 kHz ping-pong cycle) and orders the wake-up from power-down.
Level-shifting drivers take the phases to the switches at VDD. The analog blocks use the 3.3 V
sg13_hv MOS devices and cap_cmim capacitors, and the sequencer is synthesised onto
sg13g2_stdcell.

Pins
----

The top-level subcircuit is ``danpong INP INN OUT IREF CLK PD READY VDD VCORE VSS``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - INP
     - input
     - VDD
     - non-inverting input, 0 to VDD
   * - INN
     - input
     - VDD
     - inverting input, tied to OUT outside the macro for a follower
   * - OUT
     - output
     - VDD
     - output, high-impedance in power-down and until the halves are zeroed after wake-up
   * - IREF
     - input
     - VDD
     - 2 uA reference current, sunk by the macro, in power-down too
   * - CLK
     - input
     - VCORE
     - 1.6 MHz clock
   * - PD
     - input
     - VCORE
     - power-down, asynchronous, high is off
   * - READY
     - output
     - VCORE
     - asserted once the output is released
   * - VDD
     - supply
     -
     - analog supply
   * - VCORE
     - supply
     -
     - core supply of the sequencer and the drivers' inputs
   * - VSS
     - supply
     -
     - ground of both domains

Operating conditions
--------------------

The figures below are taken at three corners, which span the operating conditions.

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VCORE
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - CLK frequency
     -
     - 1.6
     -
     - MHz
   * - IREF
     -
     - 2
     -
     - uA
   * - Input common mode for the offset figures
     - 0.1
     -
     - VDD - 0.1
     - V

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors and capacitors
     - VDD
     - VCORE
     - Temperature
   * - tt
     - typical
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - ss_cold
     - slow
     - wcs
     - 3.0 V
     - 1.08 V
     - -40 C
   * - ff_hot
     - fast
     - bcs
     - 3.6 V
     - 1.32 V
     - 85 C

VDD may come up before VCORE. Every driver channel rests off while VCORE is absent, and the bias
holds the sequencer in reset until it runs, so PD may be tied low. Nothing in the macro watches
VDD, though, and the bias runs well below 3.0 V: with PD tied low and a slow VDD ramp, READY can
rise before VDD is in range. The row ``startup_ready_held`` holds READY low only for the 1 us
supply ramps of its bench. Where READY is to mean a follower within this specification, hold
PD high until VDD has reached 3.0 V.

Device voltage limits
~~~~~~~~~~~~~~~~~~~~~

Every device on VDD is a kit hv MOS (sg13_hv_nmos and sg13_hv_pmos), and the logic on VCORE uses
the kit's lv devices. The kit's model cards give the limits below for its safe-operating-area
check, and switch the check off (SWSOA = 0) by default.

.. list-table::
   :header-rows: 1

   * - Devices
     - VGS, VGD, VGB max
     - VDS max
     - VDB, VSB max
   * - hv MOS
     - 3.0 V
     - 3.0 V
     - 1.6 V
   * - lv MOS
     - 1.6 V
     - 1.6 V
     - 1.6 V

The design is held to the supply range of the operating conditions and not to the 3.0 V of the
hv cards. At VDD = 3.6 V the input and zeroing switches see up to 3.6 V from gate to channel,
because their drivers swing rail to rail, and the output devices see up to 3.6 V from drain to
source with OUT near the opposite rail. Most hv devices also see more than the 1.6 V of the
junction columns, for example every nMOS whose drain sits near VDD. Every lv device stays within
VCORE, 1.32 V at most. The model cards' check was not run on any bench, so none of the figures
here says how far 3.6 V across an hv device stands from the process's own ratings.

Application circuit
-------------------

Every figure in this datasheet is taken with the macro as a unity-gain follower that drives
10 kOhm to mid-supply in parallel with 50 pF, which stands for the ADC's input.

::

                       VDD 3.0 to 3.6 V           VCORE 1.2 V
                             |                         |
                   +---------+-------------------------+---------+
   source --1k---> | INP                                   CLK   | <--100-- 1.6 MHz clock
                   |                                       PD    | <--100-- low to run
             +---> | INN             danpong               READY | ---> high once OUT is driven
             |     |                                             |
             |     | IREF               OUT                VSS   |
             |     +--+------------------+------------------+----+
             |        |                  |                  |
             |     2 uA sunk             |                 GND
             |                           |
             +---------------------------+-----> ADC input
                                         |
                                  10 kOhm || 50 pF
                                         |
                                      VDD / 2

The testbenches drive INP through 1 kOhm, and CLK and PD through 100 Ohm with 1 ns edges. IREF
takes its 2 uA from a kit pMOS mirror on its own supply, set from a -10 V bench rail through a
resistor, so that the pin sees a source with finite output resistance and real compliance, as
it would on chip.

Two effects of the switching reach the pins and are worth knowing when the ADC's sampling is
timed. With the input at mid-supply, the input switches kick INP for about a nanosecond at each
handover with the 1 kOhm source; the row ``function``, which compares OUT with the pin and so
reads mostly this kick, gives 3.11 mV at tt, 2.38 mV at ss_cold and 4.38 mV at ff_hot (follow run
of 2026-12-26 after its deck's fix, see Results). With the input at mid-supply, OUT moves by about 0.1 mV at each handover
(Design failures, Handover kick at the output), every 2.5 us. Both kicks grow toward either
rail, where one device of each CMOS input switch is off and its channel charge is not
cancelled; the project has not measured them there.

Operation
---------

In normal operation the halves hand over every four clock periods, and each half zeroes for
the whole 2.5 us that the other one carries the signal. The four phases come from one owner bit
and a copy of it through kit delay cells, so the zeroing and signal switches of a half never
overlap. The project rows ``nonoverlap_min`` and ``nonoverlap_max`` hold the gap at the switch
gates between 1 and 10 ns.

PD high resets the sequencer, opens every switch, turns the bias off, disables the output stage
and shorts the offset capacitors. It does not cut IREF: the reference sink becomes a diode on
the pin (XMref with its cascode shorted by XMbypass, in danpong_bias), so the macro still sinks
the whole reference current in power-down. The row ``powerdown_current`` counts VDD and VCORE
only, so IREF is not in its figure; switch the reference source off to save it. When PD falls,
the bias starts at once, the sequencer synchronises PD, waits, zeroes both halves together for
2.5 us and then releases the output with half A in the signal path and asserts READY. In the
wakeup runs OUT stayed within 0.5 mV of its final value from 9.68 us after PD fell at tt, 10.18
us at ss_cold and 11.25 us at ff_hot (row ``wakeup``, second release run of 2026-12-26). The capacitors
are shorted in power-down, so a wake-up does not depend on what they held before (Wake-up from
charged offset capacitors).

Results
-------

The figures come from the second release run of 2026-12-26 (``signoff run
signoff/danpong.toml --release`` on the committed project, outside CI, with the substrate tie
over the nMOS keep-alive in the drawn half) at the three corners, with fixed-seed mismatch
samples where a row asks for them, except those of the rows ``function``,
``function_handovers``, ``nonoverlap_min`` and ``nonoverlap_max``: the follow run at ss_cold of
that release run stopped, the deck was fixed (Design failures, Stop at the release of CORE_RST
in offset), and those rows come from ``signoff sim signoff/danpong.toml follow --corner
tt,ss_cold,ff_hot`` on the committed project of the same day. Min and max are taken over every corner and sample of a row,
and typ is the value at tt without mismatch, so a row judged on mismatch samples alone has no
typ. The netlist column is what the run's values file says. Note that signoff labels every
figure of this configuration "schematic", although every bench of the whole circuit simulates
the drawn half from its extracted netlist (capacitance only), with the bias, drivers and output
stage as schematics. The logic's rows read "configured". A row that is not on the project's
pending list passed in that run (the follow rows in the follow run), and a row on the list is marked as not met, with the best
figure of its reason. The drawn half is also signed off on its own, with DRC, LVS and its own
offset row, in its own configuration, which passed in the same release run.

.. include:: datasheet_table.rst

The model bench compares the real-number model with the transistors on the 20 kHz record in
each run (doc/model.rst). In the release run the two THDs were 0.94 dB apart at tt (-73.70 dB
for the model, -72.77 dB for the transistors), 0.42 dB at ss_cold and 0.98 dB at ff_hot. The row
``model_agreement`` judges tt alone.

Supply current near the rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quiescent row is taken with the input at mid-supply. With OUT near a rail the supply current
changes, and the table gives it for the follower with its 10 kOhm and 50 pF load to mid-supply,
from the rails bench run at tt on 2026-12-26 (``signoff sim signoff/danpong.toml rails --corner
tt``, no mismatch).
Each level is held for 3.5 us and averaged over its last phase, and the current is the sum from
VDD and VCORE. The sequencer's state flops and clock gate run in Icarus in this bench, as in
the supply bench, so their VCORE current is left out. On transistors they draw 0.35 uA at tt
(the transistor-level sequencer run alone at tt on 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Input and OUT
     - Supply current (uA)
   * - 0.1 V
     - 426.9
   * - 0.2 V
     - 437.5
   * - 0.5 V
     - 450.5
   * - VMID of the bias cell (1.46 V at tt)
     - 471.3
   * - VDD - 0.5 V
     - 614.8
   * - VDD - 0.2 V
     - 637.8
   * - VDD - 0.1 V
     - 631.7

Near the top rail the output stage sources the load current from VDD, 155 uA at VDD - 0.1 V, and
that is most of the rise. Near the bottom rail it sinks the load current into VSS, so that current
does not appear in the supply at all. Without the load current the macro itself draws 427 uA
at the bottom rail and about 477 uA at the top, against 471 uA at VMID. The follower error stayed
within 0.15 mV at every level.

Stretch rows
------------

Stretch rows are printed and gate nothing. ``thd_1k`` asks for -72 dB at 1 kHz with a VDD - 0.2 V
peak-to-peak input. The real-number model gives it, with its parameters from the block runs of
the same corner: -98.4 dB at tt, -96.9 dB at ss_cold and -101.3 dB at ff_hot in the release run.
At 1 kHz the follower's lag is twenty times smaller than at 20 kHz, so the gm variation over the
input range matters far less.

``noise`` is an estimate. ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the input-referred density at 10 kHz comes from ``.noise`` with the switches held
static and half A in the signal path. It leaves out the noise that auto-zeroing samples onto the
offset capacitors and folds down from above the 200 kHz cycle, so we expect the running
amplifier's density to be higher than the figure in the stretch table.

Rows not met
------------

No row has been shown out of reach, so every row below stands on the pending list, and the
release run ended with SIGNOFF FAIL for the whole circuit. Every other row of the
specification and of the project has a figure at every corner it names and meets it.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Why it is not met
   * - ``wakeup_out_idle``
     - 6.2 uA at tt, 5.3 uA at ss_cold and 7.4 uA at ff_hot, against 1 uA
     - a kick of about a nanosecond at the start of the joint zeroing, when the zeroing switches
       of both halves close together (Design failures, Cc kicked the idle output at wake-up)
   * - ``offset_first_phase``
     - 0.61 to 1.58 mV over the eight samples at tt, against 0.5 mV
     - after a step from near a rail, a pair that the rail collapsed stored no correction for its
       own offset, so the first 2.5 us phase at the new level carries it (Design failures, First
       phase after a step off a rail)

For an ADC user the first-phase offset matters most. From the second phase after any input step,
2.5 us later, the offset is back among the settled figures of the ``offset`` row. Three designs
were run against it. The third, which masks the zeroing of a collapsed transconductor, met the
dwell case on the half alone but stopped or slowed the whole circuit's benches, and is not in
the circuit (Design failures, Collapse masks kept out of the whole circuit).

The list also holds what is not a row of the specification: the start-up run at the crossing
ss_cold_bcs, which stops (Crossings), a glitch of CORE_RST after power-down release at ff_hot,
the run time of the sign-off (90 minutes on 8 cores for the whole circuit against 30, and 424.2
CPU-minutes against 200, in the first release run of 2026-12-26; the second took 73 minutes and
416.6 CPU-minutes), and the model bench's 774 s of analysis at tt (842.9 s in the second)
against the 5 CPU-minute budget of a bench run. The loop holds 3 MHz and 55
deg at every crossing: 3.29 MHz and 77.5 deg at ff_hot_wcs and 6.09 MHz and 68.1 deg at
ss_cold_bcs (make crossings of 2026-12-26), 4.02 MHz and 65.6 deg at ff_hot_3v0 and 5.08 MHz and 80.5 deg at
ss_cold_3v6. In that make crossings the loop runs at ff_hot_3v0 and ss_cold_3v6 reached
signoff's 15-minute time-out while other runs shared the cores, and doc/crossings.rst shows them
as failed; those two figures come from the same commands run again with the cores free
(``signoff sim`` of loop, 2026-12-26). The same run at ss_cold_3v6 moved to 85 C, slow MOS hot
at 3.6 V, gave 3.16 MHz.

Curves
------

The curves are drawn by ``make datasheet-plots`` (``scripts/datasheet_plots.tcl``) from the
records that the benches write in a sign-off run's folder, here the second release run of
2026-12-26.
Each title names the run.

.. figure:: datasheet_thd.png

   THD at 20 kHz against input level, from the real-number model at tt. The level of the row
   ``thd`` is VDD - 0.4 V (2.9 V peak-to-peak), where the transistors gave -72.77 dB and the
   model -73.70 dB in the same run.

.. figure:: datasheet_offset.png

   Residual input offset after auto-zero against common mode, for both halves, every settled
   phase of every mismatch sample at each corner. The levels are 0.1 V, four levels around the
   steering crossover VMID, VDD - 0.1 V, VMID again and 0.1 V again. The limit is 0.5 mV.

.. figure:: datasheet_loop.png

   Loop gain and phase of the follower with the switches static, at the common mode and half
   that give the worst phase margin at each corner. Both halves are the same extracted cell, so
   without mismatch half A and half B give the same curve.

.. figure:: datasheet_wakeup.png

   Wake-up from power-down release at each corner: PD and READY as fractions of VCORE, OUT
   against its final value (the mean over the last ping-pong cycle) with the 0.5 mV band, and the
   current out of the OUT pin.

.. figure:: danpong_half.png

   The drawn half, both transconductors with their switches, offset capacitors and gm steering.
   Both halves of the macro are this cell.

.. figure:: danpong_sequencer_routed.png

   The sequencer placed and routed by the stock OpenROAD flow, 140 by 140 um.

What was not run
----------------

- The start-up run at the crossing ss_cold_bcs, which stops as described above (Crossings).
- Noise of the running, switching amplifier (see Stretch rows).
- The model at other than mid-supply for its zeroing-loop and handover-charge figures, and the
  model with mismatch: its pair offsets are zero in the model bench.
- The bias cell, drivers and output stage as drawn and extracted: they are simulated as
  schematics in every bench.
