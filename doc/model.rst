Real-number model
=================

model/danpong_model.sv is a real-number SystemVerilog model of the whole follower. It runs the
sequencer's own RTL for the phases and replaces every analog block by the equation below, with
its parameters taken from block runs of the transistors at the corner in question. We use it
for records that are too long for ngspice (the 1 kHz THD, THD against input level) and as the
testbench around which the sequencer is checked.

Equations
---------

Each of the four input pairs (half A and B, nMOS and pMOS) is a table of its output current
into X against the common mode (INP) and the input difference (INP - INN). The gm steering
is part of the table, because the block run keeps the steering cell in place. A pair's
offset is added to the difference, and its offset capacitor holds a voltage ``held``
against VZ that the secondary pair turns into current:

.. code-block:: text

   i_pair = table(common_mode, difference + offset) + gm_s * held

While its half zeroes, the pair's inputs are shorted and its output charges its own offset
capacitor, so

.. code-block:: text

   C * d(held)/dt = table(common_mode, offset) + (gm_s - g_out) * held

which settles to the offset divided by (1 + A), with A = \|gm_s\| / g_out the zeroing loop's
gain, in the time constant C / (\|gm_s\| + g_out). When the zeroing ends, the switches leave
their charge Q on the capacitor: ``held += Q / C``.

The half in the signal phase drives X, and the output stage's table gives its current into
OUT against X and OUT. With the Miller capacitor Cc between X and OUT:

.. code-block:: text

   (Cx + Cc) x'   - Cc out'        = i_in - g_x (x - x_q)
   -Cc x'         + (CL + Cc) out' = i_stage(x, out) - (out - VDD/2) / RL

g_x is the sum of the signal half's output conductances and x_q the X level at which the
stage gives no current. Until REL, X is tied to OUT, the stage is off and OUT follows its load
alone (OUT_DRIVEN low). The model steps with explicit Euler, 1 ns by default.

Parameters
----------

The model bench (``model`` in signoff/danpong.toml, scripts/benches/model.tcl) runs the decks
in model/blocks on the corner's netlist and writes the parameter file danpong_model.par in its
own run folder. Nothing of it is committed or kept between runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - pair_current (four tables), pair_grid
     - transconductance.sp: X and each OTA output held at x_q, INN swept by ±20 mV around INP
       from 0.1 V to VDD - 0.1 V, each half in turn in the signal phase
   * - secondary_transconductance
     - transconductance.sp: half A's offset capacitor nodes moved by ±5 mV against VZ
   * - zeroing_gain, zeroing_time_constant
     - transconductance.sp: gm_s as above, g_out with both of half A's switches open, and the
       offset capacitor node's capacitance from an .ac at 100 kHz
   * - handover_charge
     - handover.sp: the step on half A's offset capacitors as it takes over from zeroing, in
       a follower at mid-supply, times the capacitance
   * - stage_current, stage_grid, quiescent_x
     - output_stage.sp: X swept from VDD/2 - 0.8 V to VDD/2 + 0.5 V at OUT from 0.1 V to
       VDD - 0.1 V
   * - x_capacitance
     - output_stage.sp: X's capacitance at 100 kHz less Cc
   * - miller_capacitance
     - miller.sp: the cap_cmim of the output stage at the size that the netlist gives
   * - load_resistance, load_capacitance
     - the application's 10 kOhm and 50 pF, not a block run

The zeroing loop's figures come from half A at mid-supply and stand for both halves, and the
handover charge is taken at mid-supply only.

Comparison with the transistors
-------------------------------

In the same run the bench simulates the thd bench's deck on the same netlist (the transistor
record) and runs the model on the same schedule: PD falls at 5 us, the sine of VDD - 0.4 V
peak-to-peak starts at 14.5 us, and the second 20 kHz period is analysed. It prints
thd_error_db, the difference of the two THDs, and thd_1k_db, the model's THD at 1 kHz with
VDD - 0.2 V peak-to-peak. It also writes thd_levels.txt, the model's THD at 20 kHz against
input level, for the datasheet, and prints gm_spread_pct, the larger of the two halves'
spread of summed gm over 0.1 V to VDD - 0.1 V, as (max - min) / (max + min).

In the release run of 2026-12-24 the model gave -73.46 dB against the transistors' -72.73 dB at
tt (0.72 dB apart), -71.26 against -70.98 dB at ss_cold and -78.00 against -77.42 dB at ff_hot,
and -98.1, -96.7 and -100.8 dB at 1 kHz. On the parameters of the first model run at tt on
2026-12-24, the model's 20 kHz THD moved by 2e-4 dB between 1 ns, 2 ns and 5 ns steps, so the
1 kHz record and the level sweep take 5 ns.

What the model leaves out: the zero of the Miller network (Rz), the OTAs' own poles, noise,
the pairs' current beyond ±20 mV of difference (the table is held at its edges, so large
steps slew too slowly), the supply ramps and the bias start-up.
