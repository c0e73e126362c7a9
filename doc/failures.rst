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
with the trtol 1 run within 0.4 mV at the edges and a few microvolts between them. The decks
use gear integration except thd and offset, see the next entry.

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
0.25 us and was taken out again. It is open.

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
review finding D10 in another form. It is open.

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
``wakeup_out_idle`` takes the peak pin current and is missed by this kick. It is open.
