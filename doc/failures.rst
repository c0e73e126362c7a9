Design failures
===============

Each entry is a failure met while bringing the design up, with its cause and the fix. Entries
still open are also rows of ``signoff/pending``.

No DC operating point for the whole circuit
-------------------------------------------

ngspice finds no operating point for the core with both halves in place. Dynamic gmin, true gmin
and source stepping fail, the transient operating point fails with a step that is too small, and
every node ends as NaN. The bias cell alone converges, and so does the core without its halves.

Fix for the transient benches: every transient bench starts from 0 V with ``uic`` and ramps VDD,
VCORE, IREF and the input in 1 us with PD high, which is also the power-up that the macro sees in
use. The small-signal benches need an operating point and are covered in their own entry below.

Co-simulated benches four times slower than planned
---------------------------------------------------

The first follow run with the sequencer's state flops in Icarus took 92 s for 23 us, so the
110 us offset and THD records would have cost about 7 CPU-minutes against 5. Each handover cost
about 540 time points of 5 to 20 ps. ngspice lowers trtol from 7 to 1 as soon as a deck contains
an XSPICE 'A' device, and the d_cosim bridges are such devices, so the truncation error control
ran seven times tighter than in the transistor-only benches. ``.options trtol`` had no effect,
which is what showed it.

Fix: the co-simulated decks set the control variable ``xtrtol`` back to 7. With trapezoidal
integration a 14.5 us follow record then ran in 31 s instead of 55 s, and its OUT - INP agreed
with the trtol 1 run within 0.4 mV at the edges and a few microvolts between them. Every
transient deck now integrates with Gear, see "Runs stopped by a NaN iterate".

Unknown clock level in the co-simulated sequencer
-------------------------------------------------

In the whole run of 2026-12-24 the offset run at ff_hot, mismatch sample 7, stopped handing
over at 49.17 us: PH1 to PH4 all fell and stayed low with READY high, OUT froze at 1.35 V while
the input went on to 3.5 V, and the post script found five levels instead of seven. A copy of
the deck that saves the sequencer's nodes shows owner_a at 0.66 V, half of VCORE, from the clock
edge at 49.165 us on. That is the output bridge's level for an unknown state: the state flops in
Icarus had stored X. The input bridge read CLK as unknown whenever a time point fell between its
limits of 0.55 and 0.56 V, so a rising edge could reach the kit's flop models as 0 to X to 1, and
a flop whose D differs from Q stores X on such an edge. owner_a feeds its own D through the
toggle, so it never recovered, and with owner_a between levels the phase gates held every switch
open. A chip's flops see a clock and not a band of doubt, so this is the bench's interface and
not the sequencer.

Fix: both limits of the input bridge sit at 0.555 V, so every level reads as 0 or 1. The copy of
the failing deck then ran through with the handovers going on (run ``offset`` at ff_hot,
sample 7).

Transient runs stop with "timestep too small"
----------------------------------------------

Several transient runs stopped with "timestep too small, trouble with node iref": follow with
gear and trtol 7 at 2.6 us, offset with trapezoidal steps at 30.7 us on a quiet clock edge,
wakeup during the supply ramp, and startup at 2.6 us, 4.59 us or 8.2 us depending on the
integration method and the largest step. With the IREF pin fed through a pMOS mirror in place of
the ideal source, the startup run stopped at the same 4.59 us and named the mirror's own node, so
the node in the message is only where the ideal current source sits. The instants match fast
events in the VCORE domain: the VCORE detector tripping during the ramp (2.6 us), the power-on
delay releasing CORE_RST (4.59 us) and the sequencer starting. The bias cell alone, with the
same VCORE ramp, runs through its power-on release without trouble. The cause is not found yet.

What was done: 1 pF on the IREF pin inside the bias cell, which a real reference wire needs as a
filter anyway and which moved the follow and offset failures past their records; and for each
bench the integration settings that complete at tt. follow, wakeup, supply and
powerdown use gear; thd and offset use trapezoidal steps (gear completed too, in 20% more time);
startup uses gear with steps of at most 2 ns, and wakeup gear with steps of at most 5 ns and
``rshunt`` of 1 TOhm (the shunt alone still stopped in the ramp). A run that stops at another corner
is not measured and fails its rows. A pMOS clamp on the benches' reference source, meant to keep
it from lifting the pin above its own supply, made the thd, supply and startup ramps stop near
0.25 us and was taken out again. The cause was the VCORE detector, see "Long-channel pull-up
in the VCORE detector" below; with it replaced, the step caps, the shunt and the integration
settings were dropped from every deck.

Measurement faults in the follow bench
--------------------------------------

The first follow figure was 16.8 mV with 16 handovers. The script read VDD from the first sample
of the record, which is 0 V during the ramp, so it took every wiggle of PH2H as a crossing, and the
window opened at the release itself rather than at a handover, so it caught the release transient.
The script now reads VDD at the end of the record and opens the window at the first handover more
than 1 us after READY. The figure is then 2.98 mV (run ``follow`` at tt).

Power-down figures lost between runs
------------------------------------

The powerdown deck runs three transients (load only, OUT at 0 V, OUT at VDD). Each run opens a new
plot, so the measures of the first run were gone when the last line combined them. Each figure is
now copied to a control variable as soon as it is measured.

Zeroing drift of a collapsed transconductor
-------------------------------------------

At mid-supply the gm steering gives the whole tail of each half to its nMOS pair, so the pMOS
transconductor carries no current. While that half zeroes, its pMOS transconductor has no loop
gain and its offset capacitor drifts by about 15 mV over a 2.5 us phase (run ``follow`` at tt,
node ``xhalfa.capp`` from 20.4 us). The drift current flows into VZ, and the VZ buffer's output
resistance turns it into a 0.5 mV dip of VZ that moves OUT by up to 0.85 mV. The function rows
are still met at tt, but this alone exceeds the 0.5 mV offset limit. This is the case of design
review finding D10 in another form. It was fixed by the steering floor, see "Stale correction
after the steering hands the tail back" below.

Input pin kick at each handover
-------------------------------

At each handover INP dips by up to 2.3 mV for about 1 ns (run ``follow`` at tt, 21.35 us), which
is charge from the minus-input switches pushed back into the 1 kOhm source. OUT moves by less
than 0.1 mV, but the follow figure compares OUT with the pin and so reads 2.98 mV. It is within
the 5 mV function limit at tt and is open for the corners.

Cc kicked the idle output at wake-up
------------------------------------

The first wakeup run drove up to 1.6 uA into OUT for about 4 us after PD fell, and OUT rose by
20 mV before release (run ``wakeup`` at tt). In power-down X was clamped to VMID, and VMID itself
is clamped to VSS there. When the bias started, VMID and X rose by 1.46 V and the Miller capacitor
pushed about 7 pC into OUT while the output devices were still off.

Fix: until release X is tied to OUT instead of VMID, so the Miller network holds no charge and
follows OUT whatever the load does. With X at OUT in power-down the output stage's input device
started the adaptive-bias loop on its own, with the tail off, and the power-down current at
ff_hot rose from 0.77 uA to 2.78 uA, over the 2 uA limit. Both adaptive-bias nodes are now pulled
to VSS in power-down, which brings it back to 0.77 uA. Holding X at VSS in power-down instead
kept the current low but kicked OUT by 6.6 mV, 330 uA for a nanosecond, when PD fell. The slow drive is gone (0.3 uA at most, during the bias
start). What is left is a kick of about 20 fC at the start of the joint zeroing, 40 uA for about
a nanosecond, which moves OUT by 0.27 mV: the zeroing switches of both halves close together
and their charge reaches X, and so OUT, through the off signal switches. The project row
``wakeup_out_idle`` takes the peak pin current and is missed by this kick.

The dummies of the handover fix (Handover kick at the output) halved the kick at the start of the
joint zeroing to 12 to 14 uA, about 11 fC at tt (runs ``wakeup`` at each corner). The row now reads
a spike as PD falls, -23 uA at tt and ss_cold and -17 uA at ff_hot, which carries under 1 fC. The
same spike was -24 uA at tt before the fix, in a copy of the wakeup deck on the old half, so it was
hidden behind the joint-zeroing kick. The row stays open.

With the output devices twice as wide (Unity gain below 3 MHz near the rails with slow MOS hot)
the spike as PD falls grew from 4.9 to 6.9 uA at tt and from 5.0 to 6.9 uA at ss_cold, and the
row read 6.9 uA at both (``signoff sim`` wakeup of either width at each corner, 2026-12-25).
The spike was the channel charge of XMOFFP1 and XMOFFN1, which ENH turns off, on the output
devices' gates, carried to OUT by their overlap. With those two 1 um wide it is 1.9 uA at each
corner, and the row is the joint-zeroing kick everywhere: 6.20, 5.26 and 7.41 uA at tt, ss_cold
and ff_hot (``signoff sim`` wakeup, 2026-12-26).

Long-channel pull-up in the VCORE detector
------------------------------------------

The detector's pull-up was two 0.3 x 200 um pMOS in series. While VDD ramped, the quasi-static
model put the whole inversion charge of each channel on its terminals, and the node between the
two had nothing else to hold it: it reached -18 V at 0.23 us, core_n went below ground and NOCORE
released the driver channels at VDD = 0.86 V. This was the "timestep too small" of the supply,
power-down, start-up and mismatch runs.

Fix: the pull-up is a 1:1 copy of the current of a stack of four 0.5 x 10 um diodes across VDD
(3 nA at ss_cold, 40 nA at tt, 115 nA at ff_hot), so every node of the detector is a diode node
or is driven, and the detector needs nothing else of the bias. The detector trips at 0.62 to
0.79 V of VCORE over the corners and at 3.0 and 3.6 V (scratch decks of the bias cell alone), and
no detector node left -0.3 V to VDD + 0.3 V in ramps of 1 us and 10 us in either supply order.
A 55 fF capacitor from core_n to VDD holds core_n up while the stack is still off in a fast ramp.
The stack was later replaced by a resistor, see "Loop points lost at ss_cold".

A second fault showed up in the same ramps: the bias-running flag's node off_n floated while ENH
was high and VBN not yet up, and the ENH edge kicked it 0.4 V above VCORE. A 0.3 x 4 um pMOS from
VCORE, gated by VBN, now holds it until the bias runs.

Driver channels that held a state at DC
---------------------------------------

With the drivers in place ngspice found no operating point for the whole core from its zero
start, and with the six channels replaced by static levels it did. Each channel had two
pseudodifferential stages with cross-coupled pairs about as strong as the stages that drove
them, so a stage could hold either state against its input at DC, and a series enable in the
level shifter left both sides weak while NOCORE moved. The stages after the level shifter are now
one inverter and a matched always-on pass gate from the same node (skew under 35 ps in the
channel's own scratch bench), NOCORE pulls the level shifter down in parallel, and the
level shifter's pMOS pair is 1 um wide.

This is not enough for every point of the loop bench: at tt three of 62 points (half A at 2.4,
2.8 and 3.0 V) still find no operating point. Replacing any one of the seven channels by a
behavioural stand-in makes the 2.4 V point converge, so no single channel is at fault; gmin and
source stepping fail while all seven level shifters resolve together. Raising itl1 to 2000 or
gminsteps to 100 did not help, nor did gear integration in the transient operating point. A
transient operating point with a supply ramp (``optran 1 1 1 10n 20u 10u``) reported success at a
wrong point (OUT 2.09 V for 2.4 V at the input). It is open and listed.

Stale correction after the steering hands the tail back
-----------------------------

A transconductor whose tail the steering took away kept no zeroing loop, so its correction was
stale when the tail came back: 1.8 mV at tt and 2.9 mV at ff_hot next to VMID. A floor of a
quarter of the current into each control diode was tried first. It kept the fold, mirror and
secondary tail biased, but a transconductor zeroed that way stores a correction for its fold
alone, and when the tail comes back its main pair's offset (about 8 mV with mismatch) reaches
the output: 13 to 15 mV in the phase after the input crossed VMID, and -59.6 dB of THD at
ff_hot. The floor now sits in the steering instead, a quarter of each side's tail, so the main
pair, control pair, fold and secondary pair all scale with one current and the stored correction
holds at any split. The main and secondary pairs were moved into weak inversion so that gm
follows that current.

Operating point lost at ss_cold
-------------------------------

With the first steering the tails of the side steered off carried femtoamperes at -40 C, so their
nodes were left to leakage and the operating point failed at 2.2 to 2.4 V; and at 0.1 V a
collapsed transconductor had every current at zero. The steering floor fixes the first, and a
0.3 x 40 um keep-alive (XMKA) in each control diode, well under 1% of its current, fixes the
second.

Output sink at l = 0.5 um
-------------------------

With the output sink at the minimum length, its drain-induced threshold shift in weak inversion
more than doubled its idle current with OUT at the top rail. It is now 420 / 0.7 um.

Offset capacitor holds of the loop bench
----------------------------------------

The loop bench held the signal half's offset capacitors at VZ through 1 TOhm. The open zeroing
switches leak a few nS at ff_hot, which beat the hold, so below a few hundred Hz the secondary
gates followed X: 42 to 58 dB of loop gain at 0.1 Hz and offsets of 10 to 20 mV in the operating
point. This is what the review saw as a right-half-plane pole near 100 to 150 Hz. The holds are
now 100 Ohm on the signal half, which at AC stands for the 5 pF that ties each gate to VZ (1 Ohm
at first, see the next entry).

Loop points lost at ss_cold
---------------------------

The loop run at ss_cold (``signoff sim signoff/danpong.toml loop --corner ss_cold --samples 0``)
found no operating point for half A at 2.0 and 2.2 V and for half B at 2.0 V, and reached its
time-out after 50 of the 58 points. The operating point is there. A transient from the supply
ramp with the same static sources settles by 30 us at OUT 2.000056 V, X 1.649071 V and VZ
1.649109 V, and plain Newton started from nodesets at that state converges to the same values in
14 iterations. Nodesets that put the zeroing half's offset capacitors at either rail lead back to
the same point, so we found no element that holds a second state at DC.

What fails is ngspice's dynamic gmin stepping. For half A at 2.0 V it stalls at a diagonal gmin of
0.97 nS, where the step shrinks to 1e-5 and the next Newton iterate is not a number. True gmin
stepping then fails from its first step (1 mS, which the dynamic stepping had passed), and so do
source stepping and the transient operating point. Between 2 nS and zero gmin only the VCORE
detector's reference stack moves by more than 10 mV, because its 3 nA at ss_cold is of the order
of the shunt currents. It is not the cause: the detector alone steps through gmin cleanly, and
with NOCORE tied to VSS the point still fails. The stall moves with any change of the deck. With
ideal drivers, or with 100 Ohm holds on the offset capacitors, the 2.0 V point converges, and with
an ideal resistor for RZ it stalls at 1.6 nS instead. The device that returns NaN is not found.

The bench now holds the signal half's capacitors through 100 Ohm. Every ss_cold point then solves
(58 points, 69.6 deg and 4.68 MHz, and ss_cold_bcs 58.5 deg and 5.58 MHz), and at every point
that the 1 Ohm run solved the margin moves by under 0.001 deg and fu by under 0.1 kHz. The
noise bench holds the same capacitors and takes 100 Ohm too; its figures did not move (50.6,
41.4 and 55.8 nV/rtHz, ``signoff sim`` runs of noise at tt, ss_cold and ff_hot on 2026-12-24).
Every point still needs dynamic gmin stepping, as plain Newton fails from the zero start, so the stall
can come back at another point or corner.

It does at ss_cold_3v6, where half A found no operating point at 0.1 to 0.4 V before the run was
stopped, and fails at 0.1 V with 1 Ohm holds too. There the stepping stalls at 0.14 uS, and at
0.15 uS the VCORE detector reads VCORE as absent. The shunts swamp the nanoamperes of its stack
and pull det_g down to 1.46 V, so XMdet_pull copies a collapsed diode and lifts core_n to 2.31 V
(13 mV in a transient settled at the same point), and core_b has fallen to 3.07 V on its way to
setting NOCORE. A reference that collapses into a strong pull-up is the weak spot.

Fix: the detector's pull-up is now a kit rhigh resistor of about 11 MOhm from VDD to core_n,
and the stack and its mirror are gone. The resistor's current is set by VDD alone, so no bias has
to start and no node of the detector can sit at zero current, and a shunt on core_n can only
pull it down, toward VCORE present. The resistor lies in an n-well on VDD. Over substrate its own
capacitance held core_n at two thirds of VDD in a 1 us VDD ramp with VCORE absent, and NOCORE
read VCORE present, so the well and not a larger capacitor to VDD is what keeps the fast ramp
safe. In DC sweeps of the detector alone it trips at 0.60 to 0.82 V of VCORE over the corners and
crossings and draws 0.17 to 0.46 uA with VCORE present, against 8 to 274 nA for the stack. With
it the loop run at ss_cold_3v6 solves all 70 points (69.7 deg, 4.69 MHz, run ``loop`` at
ss_cold_3v6 of the crossings configuration).

The loop bench also starts every point from its sweep's solution without gmin stepping (next
entry), and it solves all 70 points at ff_hot_3v0 (56.41 deg), ss_cold_bcs (58.07 deg) and
ff_hot_wcs (3.008 MHz against 3 MHz), ``signoff sim`` runs of loop at the crossings on
2026-12-25, before the new detector.

Loop gain read from a noisy ac solution
---------------------------------------

The loop bench first took each point's operating point from dynamic gmin stepping, about 4.4 s a
point and 280 s a run at tt, with the stall above as its risk. It now solves plain Newton only.
Each half starts from a transient of the supply ramp, a DC sweep carries that solution up and
down to every level, and each ac point gets a deck with a nodeset on every node from its
level's row. The first run of this kind railed OUT in the transient, because the 1 kF break
capacitor held INN at the injection's 0 V for the whole 10 us, and the op from those nodesets
fell through to ngspice's transient operating point. The break is now shorted for the start
transient, and the ``optran 1 0 0 0 0 0`` command leaves plain Newton as the only way to a
solution.

That run then read a margin of 0 deg at 0.224 MHz for half A at 1.5 V, while half B at the same
operating point read 62.82 deg. The ac solution of OUT was noise from about 140 kHz up, with
the gain jumping by 10 to 40 dB between neighbouring frequencies and landing on exactly 0 dB at
two of them. CBREAK's admittance (6e9 S at 1 MHz with 1 kF) swamped the matrix. With 1 mF the
break's corner is still at 0.16 Hz, the curve is smooth (under 0.05 dB of second difference
between points) and the same point reads 62.82 deg. The bench now also fails any point whose
gain crosses 0 dB more than once. Every point solves at tt (62.82 deg, 4.064 MHz, 73 s of
analysis), at ss_cold (69.32 deg, 4.679 MHz, 74 s) and at ff_hot (59.26 deg, 3.629 MHz, 78 s),
``signoff sim`` runs of loop on 2026-12-25, which agree with the figures of the release run.

Forced output in the power-down bench
-------------------------------------

With OUT forced to VDD through 1 mOhm from a copy of the supply, the power-down run stopped in the
supply ramp at 0.39 us, naming the bench's reference mirror. At 98% of VDD, or through 100 Ohm, it
completed. The forcing source now has 100 Ohm, across which the pin's nanoamperes drop about
100 nV.

Offset levels judged across a step
----------------------------------

The first new offset deck stepped the input 200 ns after a handover and judged each half once per
level, but the half that was zeroing at the step never carried a phase zeroed wholly at the new
level before the next step, so each level had one half only. A zeroing that starts within 300 ns
of a step now counts as a zeroing at the new level, since the loop's time constant is under
0.7 us even at the floor current, and each level lasts three phases.

Names that ngspice reads twice
------------------------------

In the autozero deck a loop variable named cm read back as 0, because the deck also has a node
cm and its vector shadows the variable in the analysis plot; the variable is now named level.
In the half bench a source named VREL for the level weight clashed with the release source
VREL, since ngspice names are not case sensitive.

Layout script slips
-------------------

Magic exits 0 after an error in a script, so a failed layout run left the old GDS in place; the
script deletes the GDS first and ``make layout`` checks that a new one was written. Fractions
written as 1/2 in the row tables were integer divisions in Tcl and placed nothing. The steering
group's nMOS sat more than 20 um from a substrate tie (latch-up rule LU.b) and got a tie. The
two 40 um keep-alive devices had their middles 20.8 um from the ties at their ends: the pMOS from
its well ties (LU.a), and the nMOS from its substrate ties (LU.b), which the kit's KLayout deck
does not flag, since it tests whole N+ regions and not each part. Each now has the next tie
bent back over it. Magic's
``plot pnm`` gives a blank picture without a display, so the PNG is painted from a flattened CIF.

Runs stopped by a NaN iterate
-----------------------------

With the benches' IREF taken through a kit pMOS mirror, the whole-circuit run stopped with
"timestep too small" at ss_cold in thd, powerdown and startup, in the supply run at tt and in one
offset and one thd mismatch sample, naming gref (the mirror's diode node), clk or no node. With
ngspice's ``ngdebug`` set, the supply run at tt printed "node gref is nan" at 15.41 us, on a
falling clock edge: the Newton solution turned NaN, and gref is only the first free node of the
deck, so any device may have returned it. At the last accepted point no node lies outside its
rails. The instants are edges: the VCORE detector near VDD = 0.8 V in the ramps (0.26 us), a
clock edge (15.41 us), the bias-running flag releasing CORE_RST after the VCORE-first ramp at
ss_cold (3.28 us). Runs made, each once, on the decks that signoff wrote:

- set current ideal: supply at tt stopped in the ramp at 0.21 us with Gear, and at 0.39 us with
  100 MOhm across the source. The powerdown run at tt with the -10 V resistor source that the
  decks now use stopped at the same 0.21 us in the whole run with Schmitt triggers, with gref at
  +0.30 V 8 ns before, so the stop is not gref running below ground;
- set current with a tanh compliance at ground: powerdown at ss_cold stopped at 0.26 us with
  trapezoidal steps and completed with Gear; supply at tt stopped at 2.98 us (trapezoidal) and at
  15.41 us (Gear); 10 MOhm across the source, or a 1 x 2 um mirror for the 4 x 8 um one, made it
  complete; with 1 ns steps the powerdown ramp passed the detector's edge with gref at 76 mV
  lowest;
- a resistor from gref to ground: supply at tt completed;
- the VCORE-first startup ramp at ss_cold stopped at 3.28 us, and at 3.21 us with a 1 x 2 um
  mirror, and it completed with an ideal 2 uA into the IREF pin in place of the mirror.

The failing instant moves with every change of the deck or of the steps, so these single runs
show which decks complete, not a cause. The device that returns NaN is not found yet. What the
decks now use: the set current comes from a -10 V bench rail through a resistor (2.0 uA at tt,
by estimate within 3% over the mirror's Vsg at the corners), a real source with finite output resistance,
and every transient deck integrates with Gear. Runs that still stop are rows of signoff/pending.

Two more runs bear on it. With the KLU solver in place of Sparse, the supply run at tt and the
startup runs at tt and ff_hot completed where Sparse stopped, and at ss_cold the startup run
still stopped, at another of its three ramps; a solver that only moves the failure was not kept.
The failing instants of the startup runs are the releases of CORE_RST: run and por_ok come from
plain inverters whose inputs ramp for microseconds (off_n follows VBN while the bias starts, por
charges over about 2 us), so CORE_RST slides through the flops' reset threshold. Schmitt triggers
on both were tried in the bias cell: the supply run at tt and the startup runs at tt and ff_hot
then completed with Sparse (325 uA quiescent, bias settled in 3.22 and 2.90 us), but at ss_cold
all three startup ramps stopped, the VDD-first one at 6.076 us with either solver exactly as the
power-on delay's trigger flipped, and the trigger alone in a deck of its own flipped without
trouble. In the whole run with the triggers the power-on delay's higher threshold released
CORE_RST about 0.6 us later at ss_cold, which the follow and offset records, timed for the
release, did not allow for, and a thd mismatch sample and the powerdown run at tt stopped in the
supply ramp. The triggers were taken out again for this round; a clean release of CORE_RST is
open, with the stopping startup and supply runs, and listed.

We then went looking for the block that returns the NaN, on scratch copies of the decks that
signoff wrote, each run once on 2026-12-24:

- Bisection. A supply deck of 2026-12-23 with an ideal set current stops at 207.694 ns after
  16 s. It completed with the sequencer replaced by fixed levels, with both halves taken out,
  and with the output stage taken out, and the sequencer alone with the same ramps completed
  too. With the Miller zero's kit poly resistor replaced by an ideal one it stopped at the same
  instant. No single block returns the NaN on its own.
- Newton iteration limit. With ``itl4`` at 3, 5 and 30 the same deck stopped at the same
  207.694 ns. These were one run three times over and say nothing about the first iterations,
  because ngspice 45 raises any iteration limit below 100 to 100 (NIiter in niiter.c).
- Capacitance on every node (ngspice's ``cshunt``). 0.1 fF moved the stop of that deck to
  2.72 us. 1 fF let the supply run at tt complete (325 uA from scripts/benches/supply.tcl on
  its record) and the first two startup ramps at ss_cold complete, but the third ramp stopped at
  3.38 us. 1 fF on the nets between the sequencer's cells alone, or on the internal nets of the
  bias cell, drivers and output stage alone, also let the bisection deck complete. Capacitance
  moves the stop and does not remove it, so no deck keeps it.

A retry that fails at every step size fits what we read in the ngspice source (dctran.c and
osdiload.c of the imr/ngspice mirror): a step rejected for non-convergence is retried from the
last Newton iterate of the failed attempt, and the OSDI models evaluate at that iterate, as they
have no predictor of their own. A scratch deck shows it on the ngspice 45 installed here. A
1 pF node with a diode to ground takes a 100 mA current edge and settles at 0.77 V. A Verilog-A
conductance of 1 nS on the same node, compiled with openvaf, answers NaN only above 5 V, so it
never touches the true solution:

.. code-block:: spice

   B1 0 n I = 100m*(1+tanh((time-10n)/50p))/2
   C1 n 0 1p
   D1 n 0 dm
   NX n 0 nr

Without NX the run completes. With it the run stops with "timestep too small" at 9.824 ns and a
step of 1e-21 s, where the node can move by well under a nanovolt, and ngdebug prints "node n is
nan" for every retry it reports: the first attempt overshot past 5 V, and each retry starts from
its NaN. Our stopping decks show the same signature. A trace of the Newton iterations of the
powerdown run at tt (Design review, Review of the specification as built, P2) shows where the NaN comes from:
one long step across an edge of the half-powered logic in the supply ramp, then an attempt that
runs away with nothing to stop it (the REL driver output at 7.9 V in the fifth iteration, a
driver node at 14 V, nodes of half A at 277 V and then 1e6 V), until an hv pMOS returns NaN in
the 67th iteration. The kit's PSP103 has no limiting, and with the limit raised to 100 the
attempt runs on until the model overflows. So the stops come from the step length across such
edges, and the fix is a shorter step there, by ``tmax`` or by breakpoints in those windows
alone, each with its reason in the deck. Steps of 5 ns are enough for the supply ramps and the
PD edges, and the powerdown runs complete with them (0.24 uA in power-down, run ``powerdown`` at
ss_cold). They are not enough at the release of CORE_RST or at the clock edges of the
transistor-level state flops, where a latch flips within one step (see Stops at the release of
CORE_RST and at clock edges). A latch added to sharpen the
release of CORE_RST moved the stop onto its own snap: the VCORE-first start-up run at tt stopped
at 3.146 us with steps of at most 5 ns there, and completed with 0.5 ns steps (177 s of analysis
for 3.2 us). Without the latch the same run completed with steps of up to 10 ns, and CORE_RST
still falls in 1.85 ns (run ``startup`` at tt) because run and por_ok reach it through two or
more gain stages, so the latch was taken out again.

As the smallest check that stands in, we ran the decks that signoff wrote in the whole run of
2026-12-23 with ``.option klu`` added, on 2026-12-24, through the benches' own post scripts.
The supply deck at tt completed at 325 uA of quiescent current. The startup deck completed at tt
(bias settled in 3.22 us, READY at most 1.4e-6 of VCORE) and at ff_hot (2.90 us, 4.7e-6); at
ss_cold both supply orders completed (3.57 us, READY at most 1.9e-6 of VCORE) and the power-down
release ramp stopped at 3.39 us. At ss_cold, KLU with 1 fF on every node stopped in the first
ramp at 5.39 us, and Sparse with steps of at most 2 ns in the second at 6.35 us. These figures
are estimates from another solver and are not signed off.

The change of the drawn half on 2026-12-24 (Handover kick at the output) moved the stops again.
In that day's whole run the supply run at tt and the startup run at tt completed (325 uA, and the
bias settled in 3.22 us), the startup run at ss_cold stopped in all three ramps, and the
powerdown runs at tt and ss_cold, which had completed the day before, stopped in the supply ramp
between 0.21 and 0.51 us, with the KLU solver as well.

Stops at the release of CORE_RST and at clock edges
---------------------------------------------------

On 2026-12-25 three whole-circuit runs stopped with "timestep too small" although no step was
longer than 5 ns. For each stop we logged, in a copy of its run folder, every model evaluation
whose terminal voltages left 5 V or whose results were not finite, with the instance and its
nodes:

- The startup run at tt stopped in its VDD-first case at 4.782 us. CORE_RST falls in about
  2 ns there (4.787 us), half a nanosecond before a falling CLK edge. One 4.7 ns step crossed
  that fall, and in its Newton iterations the inner nodes of the synchronizer's first flop
  (xstate__18, whose D and reset both follow CORE_RST) ran to -9.5 V and beyond until the
  model returned NaN. Every shorter retry started from that NaN.
- The startup run at ff_hot stopped in the same case at 6.975 us, on a rising CLK edge after
  the release. A 0.33 ns step inside the 1 ns edge ran the count flops (xstate__20 and __21)
  to 9 V and then to kV.
- The supply run at tt stopped at 13.538 us on a falling CLK edge, in the clock gate and the
  count flops, with steps of 0.1 to 0.4 ns. Earlier edges showed the same overshoot and
  recovered.

The kit's flop netlists carry no wiring capacitance, so a latch inside them flips within a
fraction of a step, and Newton starts far from the answer with nothing in PSP103 to limit it.
A cap on the step over the whole record would do (2 ns let the first two startup cases at tt
complete), but at about 35 ms a time point it costs minutes a run.

The startup bench keeps the transistor-level state cells, because READY during the ramps
depends on how they power up. It sets breakpoints 1 ns apart for 20 ns around the release of
CORE_RST at tt, ss_cold and ff_hot in each of its three cases, and 0.1 ns apart over the first
1.6 ns of every rising CLK edge after 2.6 us. The release instants are those that the runs
print:

=============  ========  ========  ========
Case           tt        ss_cold   ff_hot
=============  ========  ========  ========
VDD first      4.787 us  5.474 us  4.381 us
VCORE first    3.150 us  3.290 us  3.069 us
PD release     2.778 us  3.469 us  2.824 us
=============  ========  ========  ========

A change that moves a release by more than 10 ns must move its window too. At ff_hot CORE_RST
lets go 2 ns after PD falls, is asserted again at 2.742 us and lets go for good at 2.824 us.
No CLK edge falls in that gap, and the posts now take the last fall, as they meant to.

The supply bench now uses the co-simulated state cells of the thd bench, with the
transistor-level phase logic kept. With them the run at tt stopped at 21.35 us, 1 ns after a
rising CLK edge, where a 0.37 ns step across a handover ran the PH1 and PH3 level shifters to
5.9 V. Four breakpoints 1 ns apart from 0.46 ns before every rising CLK edge, as in the thd
bench, let it complete. The state cells that it leaves out draw 0.35 uA from VCORE over the
same ping-pong cycle, and 0.03 uA with reset held, in a run of the transistor-level sequencer
alone at tt on 2026-12-25, next to 321 uA of quiescent current.

Results of 2026-12-25 (signoff sim, one bench and corner a run; analysis time summed over the
bench's transients):

=========  ========  ==========================================================  ========
Bench      Corner    Figures                                                     Analysis
=========  ========  ==========================================================  ========
startup    tt        bias settled in 3.09 us, READY at most 1.4e-6 of VCORE       367 s
startup    ss_cold   bias settled in 3.56 us, READY at most 1.9e-6 of VCORE       842 s
startup    ff_hot    bias settled in 2.74 us, READY at most 4.8e-6 of VCORE       363 s
supply     tt        321.4 uA quiescent, bias copies within 0.12 %               226 s
supply     ss_cold   bias copies within 0.10 %                                   198 s
supply     ff_hot    bias copies within 0.19 %                                   195 s
powerdown  ff_hot    1.23 uA in power-down, OUT pin 13.7 nA, operating point     256 s
                     converges
=========  ========  ==========================================================  ========

The startup bench is over its 5 minutes at tt, and takes 14 minutes at ss_cold. Its three
7 us records with steps of at most 5 ns cost about 100 s each at tt before any breakpoint.

First phase after a step off a rail
-----------------------------------

The project row ``offset_first_phase`` judges the half that carries the first phase after an
input step, with the correction it stored at the level before, at tt with eight mismatch
samples. In the whole run of 2026-12-23 it read 1.84 mV (sample 7), against 0.5 mV, and the
offset runs at the other corners printed up to 1.84 mV at ff_hot and 2.32 mV at ss_cold, while
every settled phase stayed under 0.16 mV. With the switch dummies of 2026-12-24 it reads 1.80 mV
(sample 3, after the step from VDD - 0.1 V down to VMID). The post log of tt sample 7 shows where
it comes from: 1840 uV after the step from 0.1 V to 1.36 V, 758 uV after the step from
VDD - 0.1 V to 1.46 V, -480 uV after the step from 1.46 V down to 0.1 V, and under 105 uV after
the small steps near VMID.

Our reading of the circuit: at 0.1 V the nMOS pair's tail would have to sit below ground, so
the pair carries almost no current whatever the steering gives it, and its control pair, which
sets the fold and the secondary tail, collapses with it. The zeroing at that level then corrects
what is left of the fold and mirror, not the main pair, and when the common mode comes back the
main pair's own offset reaches the output, weighted by its share of the half's gm. The same
holds for the pMOS pair at VDD - 0.1 V. A large step inside the range adds the change of a
pair's offset with common mode, which the step down to 0.1 V shows.

Two designs were run. A floor of a quarter of the current in each control diode stored a
correction for the fold alone and read 13 to 15 mV after a crossing (see "Stale correction
after the steering hands the tail back"). The floor in the steering, which the circuit keeps,
scales the whole transconductor with one current, so the correction holds at any split. It
brought the small steps near VMID under 0.25 mV in every sample and corner, but it cannot give
a collapsed pair headroom. A third design masked the zeroing of a collapsed transconductor, so
that it keeps the correction it stored while its pair conducted. It met the dwell row on the
half alone but is not in the whole circuit now (see "Collapse masks kept out of the whole
circuit"). A fourth was worked out and not built: zero each pair with both gates at the input
level clamped into that pair's own range. It needs switches on the pairs' INP gates, whose
charge would reach the pin at every handover, and a change of the drawn half. The row stays
listed with its best figure. From the second phase after any step, 2.5 us
later, the offset is back under 0.16 mV.

Handover kick at the output
---------------------------

With the extracted half every handover moved OUT by 0.55 mV for about 20 ns at tt (run ``wakeup`` at
tt, handovers from 16.35 us on), so OUT never stayed within the 0.5 mV band of the wake-up row and
the settling time was the last handover of the record, 26.9 us at tt and 27.5 us at ss_cold. The
zeroing outputs sit within 3 mV of X, so charge sharing is not the cause. A copy of the wakeup deck
at tt that saves the currents of the X-side signal switches, and copies with single groups of
switches made ideal, showed three causes.

The largest was the zeroing input switch of the incoming half (XSZN, XSZP). It opens at the start of
the 4.3 ns non-overlap and leaves its channel charge on INM, which stepped by -4.2 mV and stayed 3.3
mV low until the half closed onto X. The transconductor amplified this error into its open output
and its internal nodes, and they took about 20 ns to recover once the half drove X. With ideal
zeroing input switches OUT was within 0.1 mV of its level 20 ns after the handover.

The second was the channel charge of the outgoing signal switches. On opening they put -1.98 fC on
X, -1.55 fC from each nMOS and +0.56 fC from each pMOS, because X at 1.46 V leaves the pMOS little
overdrive. X held this charge alone until the incoming half closed 4.3 ns later, which made the
first 0.19 mV of the kick. SIG and SIGB cross 20 ps apart, so skew plays no part. Dummies on X alone
do not help, as the incoming half's dummies give back on closing what the outgoing half's take on
opening. With them the kick stayed at 0.47 to 0.60 mV.

The third was in the layout. The outermost gate track of the nMOS switch row ran beside the gate
track of the pMOS transconductor's mirror (XOTAP/OA), with 0.61 fF from SIG, and the mirror current
error of the incoming half went straight to X. With every switch ideal and this coupling left, the
kick was still 0.17 mV.

Fix: half-size dummies take the charge of XSZN and XSZP back off INM (XDMN, XDMP) and that of the
signal switches off X (XDXNN, XDXNP, XDXPN, XDXPP). In the first drawing SIGB became the outermost
track, with 0.76 fF into XOTAP/OA, and the kick came back as -0.30 mV (run ``wakeup`` at tt). The
switch rows now stand 3 um further off the sources row, which leaves under 0.01 fF. The X dummies
next to the input switches raised the coupling from SIG to INP from 35 to 109 aF and the follow
error from 3.30 to 3.75 mV (run ``follow`` at tt), so they sit on the far side of the signal
switches. Each handover now moves OUT by 0.09 mV at tt, 0.10 mV at ss_cold and 0.11 mV at ff_hot,
and the wake-up takes 9.68 us, 10.16 us and 11.26 us (runs ``wakeup`` at each corner). At ff_hot
that time is set by the first handover after release, where OUT is still 1.1 mV from its final
value. The follow error (3.29 mV) and THD (-72.7 dB) at tt did not move.

Record benches over the run-time budget
---------------------------------------

A thd run at tt analysed for 446 s alone and 555 s under a whole run's load, and an offset run
for 302 s alone and 365 to 400 s in the whole run, against a budget of 5 CPU-minutes (runs
``thd`` and ``offset`` at tt). A 100 ns largest step did not shorten the thd run, and a reltol of
1e-3 stopped it early.

We counted the time points per microsecond in a scratch copy of the thd deck. A microsecond
without a handover took 87 accepted points and about 1 s. One with a handover took about 435
accepted and 145 rejected points and 8.8 s, and the 40 handovers made 70% of the run. Nearly all
of a handover's points fall into the 5 ns between the opening and the closing switch edges,
while the owner bit runs through the delay chain with steps of about 20 ps. The chain alone (11
dlygate4sd3 cells in a deck of their own) needs 231 accepted and 84 rejected points for each
edge. Its nodes hold a few femtocoulombs, under ngspice's charge floor ``chgtol`` of 10 fC, so
their truncation error is held to reltol times that floor. Between handovers the 20 ns largest
step sets 50 of the 87 points and the clock pulse's corners most of the rest, although the clock
drives nothing but the input bridge of the co-simulated flops. The thd run with the schematic
half (``--schematic``) took the same number of points in 291 s, so the extracted half, with its
fingers as separate devices and its dummies (4668 equations against 2918), costs a third of the
time in device evaluation alone.

Two changes shorten the runs at tt and keep their figures, and neither completes at ss_cold
yet. The first raises ``chgtol`` to 0.3 pC, which moves the chain's delay in its own deck by
under 10 ps. The second makes the clock a digital oscillator straight into the flops, through a
wrapper that takes CLK as a digital node. With both, and with steps of at most 10 ns in the thd
deck, the ``signoff sim`` runs at tt gave:

==============  ==============  =====================================  ==============
Run             Analysis time   Figures                                Time points
==============  ==============  =====================================  ==============
thd before      446 s           -72.748 dB                             24361 + 6192
thd after       250 s           -72.726 dB                             14225 + 979
offset before   302 s           offset 33.6 uV, first phase 743.1 uV   18916 + 3873
offset after    157 s           offset 32.2 uV, first phase 743.3 uV   9210 + 597
==============  ==============  =====================================  ==============

The time points are accepted plus rejected, and each run shared the machine with other
simulations. The same thd run at ss_cold stopped at 6.77 us in the bias start, where the run
before the change completed (-71.03 dB in 470 s). Scratch runs of the thd deck stopped in the
same way at every other step: with the higher floor and 20 ns steps in the bias start at tt
(6.47 us, with either clock), with the floor raised only from 13 us on at a handover (96.35 us
at tt, 43.85 us at ss_cold with 10 ns steps), and with the digital clock alone at a handover at
ss_cold (18.85 us). Each stop printed "node gref is nan" for every retry from 12 ns down to
2.5e-20 s, with either solver and with the dummy devices taken out of a scratch copy, so once
the Newton solution had turned NaN no smaller step recovered it. The pulse clock's corners cut
the step and restart the integration order just before each handover, which the runs that
complete may depend on. This is the open fault of "Runs stopped by a NaN iterate", and
both changes wait for it. Both rows stay listed.

Both changes now run through at every corner. The thd run at ss_cold with the digital clock
stopped at the handover of 18.85 us, and we traced it with an LD_PRELOAD shim around the PSP103
evaluation that logs every result that is not a number and every terminal voltage above 20 V.
The solver took a 1.33 ns step from 1 ns after the handover's clock edge, as the owner bit
reached the phase gates. In that one Newton attempt the gate node of PH4 went to -27 V and a node
of its output buffer to 659 V. The retry, an eighth as long, started from that iterate and ran
the delay chain's nodes to 1e6 V, and the first NaN came from a transistor of the tenth delay
cell (drain on its net1, gate on delayed_10). The pulse clock had set breakpoints 0.46 ns before
and 0.54 ns after each rising edge, which cut the step at that instant.

The thd and offset decks now set four breakpoints 1 ns apart from 0.46 ns before each handover's
clock edge, and a breakpoint every 12.5 ns across the supply ramp and the wake-up, which keeps
the steps there under 5 ns. With the handovers cheaper, the 20 ns largest step set a third of
the thd record's points (5026 of 14840 at tt), so the thd deck lets steps grow to 50 ns between
handovers. The ``signoff sim`` runs of 2026-12-25 with ``--samples 0``, each beside two to five
other simulations, gave:

==============  ========  ==============  ==========================================
Run             Corner    Analysis time   Figures
==============  ========  ==============  ==========================================
thd             tt        261 s           -72.735 dB
thd             ss_cold   260 s           -70.978 dB
thd             ff_hot    226 s           -77.425 dB
offset          tt        245 s           offset 30.9 uV, first phase 761.2 uV
offset          ss_cold   294 s           offset 20.0 uV, first phase 653.6 uV
offset          ff_hot    233 s           offset 43.4 uV, first phase 1346.6 uV
offset before   tt        400 s           offset 31.3 uV, first phase 761.3 uV
==============  ========  ==============  ==========================================

The last row is the offset deck as it stood before these changes, run beside the others on
the same circuit. With the thd deck before them the release run of 2026-12-24 read -72.73 dB
at tt. The model bench records the thd deck with the same wrapper. The follow and wakeup
benches keep the clock pin and its input bridge, and the sequencer bench clocks the whole
sequencer in Icarus, so the clock path is still simulated.

In the release run of 2026-12-25 the thd runs took 240 to 266 s of analysis, the offset runs 213
to 249 s and the startup runs 277 s at tt and 365 s at ss_cold, so the record benches hold the
5 CPU-minute budget at tt except the model bench, whose own transistor-level thd record took
300 s of its 376.5 s at tt. The whole sign-off summed 208.6 CPU-minutes and took 35 minutes on
8 cores, both still over the project's budget; offset alone is 92 of those minutes.

Delay chain removed by the placer
---------------------------------

The first run of the stock flow on the sequencer routed without violations, but its final
netlist had no sg13g2_dlygate4sd3_1 and none of the seven sg13g2_buf_2 output buffers. The
stock global placement calls ``remove_buffers`` before its timing-driven pass, and the log of
that step (3_3_place_gp) reads "Removed 18 buffers", which are the 11 delay cells and the 7
output buffers. The ``keep`` attributes of the RTL only hold in Yosys. Without the chain both
switches of a half would change on the same clock edge, with no non-overlap. Port buffering
then added an sg13g2_buf_1 behind each output.

Marking every cell of the phases module and the clock gate with ``set_dont_touch`` before the
floorplan kept them, but the power grid step then warned "marked do not touch and will be
skipped in global connections" (ODB-0383) for each of them, and the special nets of the final
DEF listed VDD and VSS for the other cells only. The mark is now set by a hook just before
global placement, after the grid is connected, and ``DONT_BUFFER_PORTS`` is set. The script
fails if any log holds ODB-0383, or if the final netlist has another number of delay cells
than the synthesised one. The run after the fix kept all 11 delay cells and 7 buffers, connected every
cell to VDD and VSS, and gave 0 violations with 0.294 ns of slack at the slow corner and
0.124 ns at the fast one.

Model's stage table short of the quiescent X at ff_hot
------------------------------------------------------

The first model run at ff_hot stopped with "the stage current does not cross zero with OUT =
1.65 V": the output stage deck swept X from 0.5 V below to 0.4 V above mid-supply, and no point
of that sweep at ff_hot gave zero current into OUT. The sweep now runs from 0.8 V below to
0.5 V above. With it the model run at ff_hot of 2026-12-24 found the quiescent X at 1.243 V and
agreed with the transistors' THD within 0.65 dB. The stage deck now holds 131 instead of 91
points of X at each level of OUT.

RTL flops unknown behind a level reset
--------------------------------------

The first model record had READY unknown from PD's fall onwards. Its testbench held PD and the
core reset high from time zero, and the RTL's flops, which reset on the edge of an
asynchronous reset in simulation, never saw one, so every flop stayed unknown. The gate netlist
resets on the level, as the circuit does. Both testbenches now raise PD and the core reset
after time zero.

Zeroing loop read through a resonant break
------------------------------------------

The autozero bench broke each zeroing loop at the secondary gate with a 1 kH inductor, which
resonated with the 5 pF offset capacitor at 2.3 kHz. With the secondary gate disconnected, a
dead loop still read +1.9 dB at 1 kHz, a crossing at 3.1 kHz and 90 degrees of margin, and the
bench skipped any point that never crossed 0 dB. The break is now 1 TH, so its resonance lies
far below the sweep, and a point whose loop gain never crosses 0 dB counts as failed. A planted
fault with the secondary pair's gate on SECM (the secondary_gates_on_vz test bug) gave 16
failed points and no figure at tt, where the old bench printed 90.5 degrees and passed.

A latched output stage as the only solution
-------------------------------------------

With the adaptive-bias mirror of the output stage scaled up to an adaptive gain of 2, Newton
reached the same latched state at ff_hot from zero and from a start on the latched side: the
tail carried 63 to 145 times its fixed current and the bench read a loop gain of 0.63, below
its limit. Comparing two starts alone therefore did not catch it. The output_loop bench now
solves a third copy started on the latched side, fails any point where the copies disagree by
more than 1 mV, and also fails any point where the tail carries more than 10 times its fixed
current, the most that a loop with a gain under 0.9 can boost it (1/(1 - 0.9)). The planted
adaptive_mirrors_per_finger test bug gave 40 latched points and no loop gain at ff_hot.

Newton runaway in the collapse comparators
------------------------------------------

With the collapse masks in the halves, the thd run at tt stopped with "timestep too small" at
21.73 us with the input at 2.79 V, as the pMOS comparators of both halves tripped, and the loop
bench's sweeps stopped below 0.6 V and above 2.7 V. SENSEN and SENSEP were bare summing nodes
between the headroom detector and a 0.2 uA source, both saturated long-channel devices, with a
few nS of conductance in the trip region. One Newton update across the trip moved such a node
by tens or hundreds of volts, and the kit's PSP103 has no limiting, so the attempt ran on to a
NaN that every retry started from (see "Runs stopped by a NaN iterate"). A step cap only moved
the stop, and so did taking out the hysteresis or adding 50 fF on the sense nodes.

Fix: each sense node now carries an inverter with its input on its output (0.3 x 16 um devices,
about 0.45 uA), which holds the node at that inverter's threshold when the currents balance and
gives it about 2 uS everywhere in its swing. A shorter copy (0.3 x 2 um) reads the node and
drives the mask inverter as before, so the sense node moves by about 0.1 V for 0.2 uA where it
used to move by volts. The hysteresis devices are gone, since a latch in the DC path leaves the
loop bench's sweeps a fold that plain Newton can't cross. The thd run at tt now completes at
-72.41 dB, but in 659 s of analysis against 300 s, with 2574 of its 15564 time points rejected
(run ``thd`` at tt, 2026-12-25).

Two stops remain. The loop bench at tt now crosses the pMOS trip (POK falls at 2.69 V in a
scratch sweep of 10 mV steps) and still stops at 2.92 V and below 0.6 V, 9 of 32 points a half
(run ``loop`` at tt, 2026-12-25). At 2.92 V it is the zeroing half's masked pMOS
transconductor that runs away: its output is parked on VZ, its capacitor has only the bench's
1 TOhm hold, and its fold node (``xotap_pb``) moved 0.8 V in the last 10 mV step before the
NaN. In the thd run at tt with mismatch, samples 1 and 4 stop at 18.2265 and 15.7265 us on
handovers' clock edges, sample 1 with the input at 2.30 V and every comparator settled, and
sample 2 stops at 32.567 us with the input near 2.76 V and rising, close to the pMOS trip
(run ``thd`` at tt, 2026-12-25). Samples 2, 3 and 5 of the run before this change stopped on
clock edges too (18.2265, 15.7265 and 23.2265 us), so the edges are a second cause.

Collapse masks kept out of the whole circuit
--------------------------------------------

The third design for the first phase after a rail put a headroom detector on each control tail
of the steering, a comparator in each half's switch network that holds a collapsed
transconductor's zeroing switches open, a valid latch that keeps an output off X until it has
been zeroed once, and gated phases for all of it. On the half alone it met the dwell row,
0.171 mV after 100 us at 0.1 V and 0.316 mV after 100 us at VDD - 0.1 V at ff_hot (run ``dwell``
at ff_hot of the half's configuration, 2026-12-25, with the comparators of the previous entry).
The half without masks reads 0.027 mV and 0.003 mV in the same bench (run ``dwell`` at ff_hot,
2026-12-25), and 0.043 mV and 0.029 mV with its power-down ties (release run of 2026-12-25). The dwell bench has no mismatch, so the pair offset that a collapsed pair fails to
correct is zero there, and what it shows is the capacitors' droop and the switches' charge,
which the masks' gated phases made larger.

The whole circuit did not yet run with it. The thd record at tt ran through with mismatch only
once every clock edge of the sequencer carried breakpoints (the edges one clock before each
handover had none, and samples stopped there), and then took 466 s of analysis for the nominal
run (-72.41 dB) and 480 s for sample 1 (-70.16 dB), against 300 s and against about 250 s with
the plain half. The loop bench's sweeps still found no point below 0.6 V or above 2.8 V at tt,
also with 100 Ohm holds on the zeroing half's capacitors. The autozero and noise benches found
no operating point from zero, and the follower error at tt grew from 3.29 mV to 4.95 mV against
5 mV (``signoff sim`` runs of follow, loop, autozero and noise at tt, and hand-run copies of the
thd deck, 2026-12-25). The gated logic in every half adds switching at each clock edge, and each
bench would need its own repair before the circuit could be judged on it.

The whole circuit therefore keeps the half as drawn before, and ``offset_first_phase`` stays
listed. The masked half, its layout and its comparators stay in the commit history (Half: a
comparator on each control diode masks the zeroing of a collapsed pair, and Collapse
comparators: each sense node loaded by a shorted inverter), for the next attempt, which must
bring its benches along.

No operating point of the power-down state
------------------------------------------

The operating point of the power-down state, seeded from the settled transient, diverged in the
halves at tt, ss_cold and ff_hot, with nodes of half A past 1e4 V by the last iteration. With
every switch open and the bias lines at their rails, INM, the transconductor outputs, the tails,
fold nodes, control diodes and secondary sources, and the steering's TS were left with no DC path.
Fix: minimum devices on ENH and ENHB tie each of them in power-down and are off while enabled.
INM goes to INP, the outputs to VZ with their capacitors, and each transconductor's inner nodes
to the rail that keeps its pairs off whatever the input. The point now converges at tt (0.48 uA),
ss_cold (0.41 uA) and ff_hot (1.16 uA), OUT pin leakage at most 14 nA (runs ``powerdown`` of
2026-12-25). The two new layout rows first failed DRC on metal3 spacing (M3.b), because the
switch drive spines sat off the 0.7 um lane grid that the spine placement checks, and they are
now placed on it.

Unity gain below 3 MHz near the rails with slow MOS hot
-------------------------------------------------------

With slow MOS at 3.0 V and 85 C (ss_cold moved to 85 C), the loop bench gave 2.91 MHz at
VDD - 0.1 V and 2.99 MHz at 0.1 V, against 3 MHz, and 3.59 MHz 0.2 V from either rail
(``signoff sim`` loop, 2026-12-25). The three corners run slow MOS cold only, so no row had
seen it. The gm bench at the same corner gave a flat 135 uS from 0.1 to 0.3 V and 132.5 uS from
2.7 to 2.9 V, so the input stage, whose steering hands the whole tail to the surviving pair,
does not make the last step. The output stage does: a copy of the loop deck that reads OUT / X
gave a gain of 15 at 1 kHz 0.2 V from VDD and 3.4 at 0.1 V, and 14 and 3.7 at the bottom rail.
There XMPO sources 140 uA into the 10 kOhm load with 0.1 V across it and is in triode with slow
MOS hot, and the Miller loop keeps only A2 / (1 + A2) of gm / Cc.

The repair was held to one condition: no listed miss may get worse by more than a tenth at any
corner. On the circuit before, wakeup_out_idle read 6.22, 5.21 and 7.44 uA at tt, ss_cold and
ff_hot, offset_first_phase 1.55 mV, and the loop 2.994 MHz at the crossing ff_hot_wcs.

First attempt: XMPO and XMNO twice as wide, twenty times their mirror devices instead of ten.
The loop read 3.19 MHz at the slow-hot corner (3.16 MHz at 3.6 V), the phase margin rose at every
corner as the larger idle current lifts the output pole (67.7 deg at ff_hot against 58.2 deg),
and the quiescent current rose from 320 to 487 uA at tt against 700 uA. But wakeup_out_idle read
6.93, 6.93 and 7.39 uA at tt, ss_cold and ff_hot (second release run of 2026-12-25), 11 % and
33 % over the circuit before at tt and ss_cold. Failed.

Second attempt: one and a half times as wide. The loop read 3.10 MHz (3.07 MHz at 3.6 V,
``signoff sim`` loop, 2026-12-25), and wakeup_out_idle 6.19, 6.16 and 7.41 uA (``signoff sim``
wakeup at each corner, 2026-12-26), 18 % over at ss_cold. Failed.

Runs on the way, with the output devices as before: an adaptive gain of 0.75 instead of 0.5 gave
2.976 MHz, mirror devices half as wide (20:1 at the same output devices) 2.982 MHz, and both
3.001 MHz, at the slow-hot corner. Each lifted the points 0.2 V from the rail by as much as those
0.1 V from it, so none raised the stage gain where it is lost; it is set by XMPO's width.

Cause of the rise in wakeup_out_idle, from copies of the wakeup run at ss_cold with the phases
and the output stage's nodes saved: on the circuit before, the largest OUT current was the kick
at the start of the joint zeroing (5.21 uA at 9.48 us), with the spike as PD falls just under it
(5.02 uA). When PD falls, ENH rises by 3 V in 0.7 ns, and XMOFFP1 and XMOFFN1, 4 um wide, put
their channel charge on the output devices' gates: P2 rose by 12 mV and N1 fell by 6 mV, and the
output devices' overlap carried it to OUT. At 1.5 times the width that spike was 6.16 uA; with
XMOFFP1 and XMOFFN1 1 um wide it was 1.57 uA, and without them 1.26 uA. Until release XMOFFP2
and XMOFFN2 hold the gates, so the ENH devices need no strength.

Third attempt, the fix: the output devices twice as wide, as in the first, with XMOFFP1 and
XMOFFN1 1 um wide. The loop reads 3.19 MHz at the slow-hot corner, and wakeup_out_idle 6.20,
5.26 and 7.41 uA at tt, ss_cold and ff_hot, all the joint-zeroing kick; the spike as PD falls is
1.9 uA at each corner (``signoff sim`` loop and wakeup, 2026-12-26).

Steps past the cap of the wake-up window
----------------------------------------

The thd and offset decks set a breakpoint every 12.5 ns over the supply ramp and the wake-up,
and their comments said that no step there passed 5 ns. After each breakpoint the steps double
from a tenth of the gap, so they reached 6.4 ns. With the wider output stage, mismatch sample 4
of thd at ss_cold stopped at 6.69 us, while the bias came up after PD fell: an LD_PRELOAD trace of
every model evaluation showed one Newton attempt of a 6.4 ns step diverge from the fold and
secondary-tail nodes of half B's nMOS transconductor, which were slewing 0.3 V/ns, until a
device of half A returned NaN. Every shorter retry started from that iterate.
The wakeup deck had no breakpoints at all and steps up to its 10 ns limit; in the release run of
2026-12-25 it stopped at 3.63 us at ss_cold, 160 ns after CORE_RST let go, on a 6.5 ns step as
the halves' tails slewed 0.1 V/ns (the same trace found half A's devices returning NaN first).
Fix: a breakpoint every 10 ns over the ramp and the wake-up in all three decks, so no step
passes 5 ns. Both runs then went to the end (``signoff sim`` thd and wakeup at ss_cold,
2026-12-25); it costs about 5% of the thd run's analysis time.

The follow deck let PD fall at 1.5 us, so the power-on release of CORE_RST came with the clock
running and only the 10 ns step limit. At the crossing ff_hot_3v0 (make crossings of 2026-12-25,
after the output stage was widened) it stopped at 2.34 us, where CORE_RST let go: the trace found
one Newton attempt run away from a phase gate of the sequencer and the REL driver, until the
output stage's XMoffp1 returned NaN. Fix: PD falls at 5.2 us as in the offset and thd decks,
after the power-on release, with the same 10 ns breakpoints over the ramp and the wake-up, and
the record runs to 26.5 us for two cycles after READY at 13.85 us. The function row kept its figures at tt,
ss_cold and ff_hot (3.11, 2.38 and 4.38 mV), and ff_hot_3v0 ran through with 2.53 mV, but each
run took about 350 s of analysis on a loaded machine against about 100 s before (``signoff sim``
of follow, 2026-12-25).

Release of CORE_RST on a clock edge
-----------------------------------

The offset and thd decks let PD fall at 5.0 us and took it that the phases then run on one
schedule. The bias cell holds CORE_RST after PD falls until VBN is up, 100 ns at tt and 150 ns
at ss_cold, and the clock rises 100.5 ns after PD falls. At tt CORE_RST let go within 2 ns of
that edge, and mismatch sample 7 with the wider output stage let go 1.7 ns before it, so the
synchroniser took it one clock early, READY rose at 13.23 us instead of 13.85 us, and the offset
post script found a level that half A never carried settled (``signoff sim`` offset at tt,
2026-12-25). The circuit was right, a clock earlier; the deck's schedule was not.
Fix: PD falls at 5.2 us in both decks, so CORE_RST lets go 375 ns or more before the next clock
edge at tt and ss_cold, and READY rises at 13.85 us as before.

Stop at the release of CORE_RST in offset
-----------------------------------------

In the release run of 2026-12-26, after the ENH hold devices of the output stage were made
1 um wide, mismatch sample 3 of offset at ss_cold stopped at 5.344 us (timestep too small),
where CORE_RST starts to let go; the other 23 runs went through. The run repeats at the same
instant in a copy of its folder. An LD_PRELOAD log of every model evaluation from 5.2 us (a
debug aid kept outside the project) showed the first Newton iterate with a node outside +-20 V
at 5.349 us: the PH1 driver's level shifter, with ls_a at -99 V and ls_b at 4.5 V, and the
halves' switches on PH1H after it. The steps had doubled from the last 10 ns breakpoint to
2.5 ns, and the next one crossed the release, where the run gate of the phase logic switches in
50 ps. Fix: a breakpoint every 1 ns from 5.25 to 5.45 us in the offset deck, across the release
at every corner (5.30 us at tt, 5.35 us at ss_cold). The copy then ran through to 6.5 us.
In the second release run of 2026-12-26, with one more substrate tie in the drawn half (over
the nMOS keep-alive), follow at ss_cold stopped at 5.347 us, on the same release; that stop was
not traced with the log. The follow deck has the same breakpoints now, and a copy of the
stopped run with them ran through; ``signoff sim`` of follow then met every row at the three
corners. The thd and wakeup decks ran through the same release at every corner and sample in
both release runs and keep their 10 ns breakpoints there.
