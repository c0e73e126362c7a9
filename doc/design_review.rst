Design review findings
======================

The plan was reviewed before design work started, by working concrete cases through it by hand
(headroom, range, stability and start-up at the worst corner, the sequencer's orderings, and the CPU
time of the longest runs). Each finding below was fixed in the plan and is covered by a bench figure
or a make target. A second reading of the plan and the specification gave the cases R1 to R5, which
were handled the same way. The figures themselves live in the README's results table, each with the
run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A plain rail-to-rail pair halves fu near the rails, so the 20 kHz follower lag becomes
       signal-dependent and the third harmonic alone reaches about -55 dB.
     - serious
     - Each half steers its tail current between the nMOS and pMOS pairs against VMID, in weak
       inversion, so the summed gm stays within about 15% over the input range.
     - ``thd.thd_db`` at every corner; ``loop`` prints fu of both halves from 0.1 V to VDD - 0.1 V;
       ``model.gm_spread_pct`` (project row ``gm_flatness``, 15%) from the model's block runs,
       with the planted fault steering_tail_halved
   * - D2
     - A rest slot before and after zeroing left the incoming half open, so its held error stepped
       OUT by 4 to 9 mV at every handover.
     - serious
     - No rest slot. The four phases come from one owner bit and its copy through kit delay cells,
       with 1 to 10 ns of non-overlap at the switch gates.
     - ``follow.handover_step_mv`` (largest OUT step within 300 ns of a handover); ``wakeup`` and
       ``offset`` rows
   * - D3
     - With 70 uS pairs a 2.5 pF Cc gave fu of 9 to 10.6 MHz and a margin of 32 to 42 degrees.
     - serious
     - Cc of 5 pF with a nulling resistor, output stage above 3 mS.
     - ``loop.phase_margin_deg`` and ``loop.unity_gain_mhz``, both halves, every corner
   * - D4
     - Offset capacitors starting from 0 V took 24 to 29 us to zero, beyond the 20 us wake-up.
     - serious
     - Each capacitor sits between its secondary gate and VZ and is shorted in power-down.
     - ``wakeup.time_us`` from a supply ramp with PD high; ``make wakeup-ic`` reruns it with the
       capacitors charged to 0 V and to VDD
   * - D5
     - With PD tied low the sequencer could power up released with the bias off, and level shifters
       without VCORE could close a zeroing and a signal switch together.
     - serious
     - Every driver channel rests off while VCORE is absent (NOCORE). The sequencer is held in reset
       by CORE_RST until the bias runs and for a while after VCORE ramps.
     - ``startup`` ramps VDD and VCORE in both orders with PD tied low; the ``sequencer`` bench
       comes back to ping-pong from every combination of the state flops
   * - D6
     - A bias enable behind the PD synchroniser lost up to 1.56 us of the start-up budget and needed
       CLK.
     - moderate
     - The bias enable is the PD driver channel, fed by a gate, not a flop.
     - ``startup`` with PD released 5 ns after a CLK edge
   * - D7
     - An incoming half resting at a fixed level stepped OUT by about 2.5 mV when X sat away from
       its quiescent level under load.
     - moderate
     - VZ is a buffered copy of X, so a zeroing transconductor rests near X.
     - ``offset`` at 0.1 V and VDD - 0.1 V prints the phase means and the peak after each handover
   * - D8
     - Under load at 0.3 V the off output device starved, and the margin fell to 45 to 51 degrees
       where only mid-supply was gated.
     - moderate
     - The loop rows take the worst over the input range with the load connected.
     - ``loop`` sweeps 0.1 V to VDD - 0.1 V in 0.1 V steps
   * - D9
     - A transistor-level sequencer made the THD record cost 6.5 CPU-minutes and the offset row 140.
     - moderate
     - Long benches run the sequencer state in d_cosim with the phase gates, delay cells and output
       buffers at transistor level.
     - every bench prints ``analysis_s``
   * - D10
     - A transconductor whose pair is steered off has no zeroing loop gain, so repeated zeroing
       walks its capacitor.
     - moderate
     - Each side of the gm steering keeps a floor of a quarter of its full tail, so the
       transconductor whose tail is steered away still zeroes in every cycle, and its main pair,
       fold and secondary pair scale with the same current (N2).
     - ``offset`` dwells at 0.1 V from power-up, climbs through the crossover to VDD - 0.1 V and
       comes back down to 0.1 V; the first phase after each step is the project row
       ``offset_first_phase``
   * - D11
     - 74 dB of loop gain with 170 uA in the load left 339 uV of offset at the rails.
     - moderate
     - The offset budget asks for 78 dB at the rails.
     - ``offset`` at ff_hot, 0.1 V and VDD - 0.1 V
   * - R1
     - An output stage enabled by PD alone drives OUT while both halves are still off X.
     - serious
     - The sequencer's REL has its own driver channel; the output devices conduct only with REL
       and the bias enable both high, and X is tied to OUT until then, so Cc holds no charge.
     - ``wakeup.out_current_before_release_ua`` (project row ``wakeup_out_idle``, 1 uA)
   * - R2
     - With PD tied low the flops can power up in the running state, with the bias off and no
       capacitor zeroed.
     - serious
     - CORE_RST from the bias generator holds the sequencer in reset until the bias runs and for
       about 1.5 us after VCORE ramps.
     - ``startup.ready_peak_fraction`` (project row ``startup_ready_held``), PD tied low, both
       supply orders
   * - R3
     - Loop rows at three common modes miss the rails and the steering crossover.
     - moderate
     - The loop bench sweeps 0.1 V to VDD - 0.1 V in 0.1 V steps and reports the worst.
     - ``loop``
   * - R4
     - A Verilog delay in place of the kit delay cells hides the real non-overlap in the long
       benches.
     - moderate
     - Only the owner and state logic runs in d_cosim; delay cells and phase gates stay transistors.
     - ``follow.nonoverlap_min_ns`` and ``follow.nonoverlap_max_ns`` (project rows
       ``nonoverlap_min`` and ``nonoverlap_max``, 1 to 10 ns at every corner), measured at the
       switch gates with the state flops co-simulated as in ``thd`` and ``offset``
   * - R5
     - No bench shows OUT high-impedance in power-down.
     - moderate
     - The powerdown bench forces OUT to 0 V and to VDD and reads the pin current.
     - ``powerdown.out_leakage_ua`` (project row ``powerdown_out_leakage``, 1 uA)

Review of the first circuit
---------------------------

The first circuit that ran as a follower was reviewed against the specification, with its
failing runs cut down and rerun one block at a time. The cases N1 to N10 below are what that
review found, and each names the fix now in the circuit or bench and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The VCORE detector's pull-up, two 0.3 x 200 um pMOS in series, dumped its channel charge
       into its middle node while VDD ramped (-18 V at 0.23 us), so NOCORE released the driver
       channels at VDD = 0.86 V and the transient benches stopped with "timestep too small".
     - serious
     - The pull-up is a kit rhigh resistor of about 11 MOhm in an n-well on VDD, so no node hangs
       on a long channel, no bias has to start and the shunts of gmin stepping can only pull
       core_n toward VCORE present. A copy of a diode stack's current came first and collapsed
       under gmin stepping at ss_cold_3v6.
     - ``startup`` prints the lowest ``core_n`` in the ramps and the VDD at which NOCORE falls;
       no transient deck keeps a step cap or shunt. The startup runs at tt and ss_cold and the
       supply run at tt still stop, because ngspice retries a failed step from a Newton iterate
       that is not a number (Design failures, Runs stopped by a NaN iterate); listed as
       tool rows, with stand-in runs on the KLU solver
   * - N2
     - A transconductor whose tail the steering took away kept no zeroing loop, so its stored
       correction was stale when the tail came back: 1.8 mV at tt and 2.9 mV at ff_hot next to
       the crossover. The secondary pairs were 1/9.6 and 1/7.1 of their main pairs.
     - serious
     - A floor of a quarter of each side's tail in the steering, weak-inversion main and
       secondary pairs, and secondary pairs at one fifth of the main gm. A floor in the control
       diode alone was tried first: it zeroed the fold but not the pair, left a 13 to 15 mV error
       in the phase after the input crossed VMID and -59.6 dB of THD at ff_hot.
     - rows ``offset`` and ``offset_first_phase`` at every corner with mismatch; ``autozero``
       prints the main to secondary gm ratio at every common mode; ``thd``
   * - N3
     - The whole core had no DC operating point from Newton's zero start, and the benches'
       ideal 2 uA source lifted IREF to 13.2 V in a sweep of VDD.
     - serious
     - The driver channels' cross-coupled pairs could hold a state against their input at DC, and
       a series enable in the level shifter left both sides weak while NOCORE moved. Each driver
       stage is now a function of its input. The benches take IREF from a kit pMOS mirror on
       their own supply, set by a resistor from a -10 V bench rail.
     - ``loop``, ``autozero``, ``output_loop`` and ``noise`` start from ngspice's own operating
       point (Newton, then gmin and source stepping), and each point that finds none is counted
       and fails the bench. In the whole runs of 2026-12-23 no point at tt or ff_hot failed to find
       one, and half A at 2.0 V at ss_cold did, in gmin stepping. With the signal half's capacitors
       held through 100 Ohm every point solves at the three corners (Design failures, Loop points
       lost at ss_cold); the crossing ss_cold_3v6 still loses points and is listed
   * - N4
     - The autozero bench had the capacitor on the wrong side of the break, compared a vector
       named n, and used ideal full tails.
     - serious
     - Both transconductors of a zeroing half, broken at their secondary gates with the switch
       and capacitor on the output side, tails from the steering cell, sides looped by number.
     - ``autozero`` prints each transconductor's crossing, margin and expected crossing
       (secondary gm over 2 pi 5 pF) at every common mode
   * - N5
     - The offset levels were 0.2 V apart, only climbed, and each half was judged after 1 us of
       zeroing, so the worst level next to VMID was missed.
     - serious
     - Levels from the VMID held in the run, a climb and a descent, phases judged only after a
       zeroing at the level. The 50 mV grid within 150 mV of VMID went to the half bench, which
       has the time for it.
     - rows ``offset``, ``offset_first_phase`` and, on the drawn half, ``half_offset``
   * - N6
     - The output_loop deck printed no analysis time, so its row read as not measured.
     - moderate
     - ``rusage all`` at the end, as in the other decks.
     - row ``output_stage_loop``
   * - N7
     - The noise bench left the signal half's offset capacitors floating and used a ``meas``
       that ngspice refuses on a noise plot.
     - moderate
     - The capacitors are held at VZ as in the loop bench, and the density is read by index,
       checked against its frequency.
     - stretch row ``noise`` at every corner
   * - N8
     - This table said X was clamped to VMID until release and that the switch charge bounded a
       steered-off capacitor, neither true of the circuit.
     - moderate
     - R1 and D10 now describe the circuit.
     - this table, read against cells/danpong_output.spice and cells/danpong_steering.spice
   * - N9
     - fu varied by +-30 to 34 % over the common mode, peaking at VMID (54.2 and 52.5 degrees at
       tt and ff_hot) and dipping to 2.2 to 2.6 MHz at the rails. The loop deck printed the last
       point's figures when a point failed and read 418 degrees for 58.
     - serious
     - Main pairs in weak inversion so that the split of the tail keeps the summed gm, equal
       nMOS and pMOS plateaus, and output devices wide enough to leave triode only near the
       rails. The deck destroys every plot before a point, counts a point with no plot as failed,
       and brings the phase into one turn.
     - rows ``phase_margin`` and ``unity_gain``, both halves from 0.1 V to VDD - 0.1 V, each
       point printed
   * - N10
     - ``make`` stopped at the first bench that gave no figure.
     - moderate
     - ``make`` runs every bench, prints the state of every row at the end and fails after that.
     - ``make`` on a clean clone

Review of the specification as built
------------------------------------

Once every part of the specification stood, the netlists and layout script were read again,
the stopping runs were traced down to the device that first returned NaN, and the operating
point of every device was taken near both rails and at mid-supply. The cases P1 to P7 below
are what that review found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A transconductor whose pair the rail had collapsed was zeroed anyway and stored a wrong
       correction: 1.80 mV in the first phase after a step from VDD - 0.1 V to VMID at tt.
     - serious
     - Open. Collapse masks that hold a collapsed transconductor's zeroing switches open met
       the dwell row on the half alone, but stopped or slowed the whole circuit's benches and
       were taken out again (Design failures, Collapse masks kept out of the whole circuit).
       The comments on the tail floor no longer claim a quarter near the rails.
     - ``offset_first_phase`` (offset bench, eight samples a corner) on the pending list;
       ``dwell_first_phase`` (dwell bench of the drawn half, 100 us at each rail at ff_hot) is
       met, as it has no mismatch and so judges droop and switch charge only
   * - P2
     - The power-down and start-up runs stopped because a long time step across an edge in
       weakly powered or just-released logic let one Newton attempt run away until a model
       returned NaN. Those rows carried "tool" reasons.
     - serious
     - A trace of every model evaluation found where each run stopped. The powerdown and
       startup decks cap their steps at 5 ns, the startup deck adds breakpoints 1 ns apart
       around each corner's release of CORE_RST and at every rising CLK edge, and the supply
       deck runs the state flops as logic with breakpoints at the clock edges, each with its
       reason in the deck. CORE_RST falls in about 2 ns (Design failures, Stops at the release
       of CORE_RST and at clock edges).
     - ``powerdown_current``, ``powerdown_out_leakage``, ``bias_startup`` and
       ``startup_ready_held`` at every corner; ``crossing_startup`` and
       ``bench_runtime_startup`` on the pending list
   * - P3
     - In power-down several nodes had no DC path, so an operating point of the power-down state
       gave NaN at every node without shunts.
     - moderate
     - Every node without a DC path in power-down is tied on ENH or ENHB by a small device:
       INM, the control diodes, the transconductor outputs, the bias stack midpoints and the
       output stage's inner nodes.
     - ``pd_op_converged`` (powerdown bench, an operating point of the power-down state with
       no shunts, seeded from the settled transient)
   * - P4
     - The bias reference's unit sink ran in triode at every corner, and the copies without a
       cascode were 7 to 8% off.
     - moderate
     - The copies of IREF are cascoded and their unit sinks keep margin at every corner.
     - ``bias_copy_error`` (supply bench, the largest error of the copies against IREF)
   * - P5
     - The sign-off took 55 to 65 minutes on 8 cores, and time-outs then decided rows.
     - serious
     - ``gm_flatness`` comes from a DC bench of the half; the thd and offset benches run the
       sequencer's state flops as logic with a higher charge floor; every loop point starts
       from its sweep's solution with no stepping; ``make`` runs its benches side by side and
       ``make test`` prints the summed analysis time.
     - ``ci_runtime`` on the pending list until CI holds 30 minutes; the analysis time that
       ``make test`` prints
   * - P6
     - The half's layout script carried its own row placer, finger folding and lane router, so a
       reader could not see where a device lands without running it.
     - moderate
     - Open for the blocks still to be drawn (output stage, bias, driver): each gets a short
       script that places its devices in named rows and draws its wires explicitly. The half's
       script keeps its router and is not grown into a library.
     - the next drawn blocks; nothing covers it yet
   * - P7
     - Comments and the datasheet that the runs contradicted (the start-up follower's drop, the
       fold sources' margin, XMdet_ref4's comment), and a datasheet silent on the supply current
       with OUT near a rail and on the device voltage limits.
     - minor
     - Comments mended in the bias cell and the transconductors; the VCORE detector with
       XMdet_ref4 was replaced by a resistor pull-up. The datasheet gives the supply current
       with OUT near each rail and the device voltage limits.
     - the rails bench (supply current at seven levels) and reading the cells
   * - P8
     - The datasheet understated the input kick, hid that IREF is sunk in power-down, and let
       READY seem to watch VDD.
     - minor
     - Kick from the function row, mid-supply only; IREF and slow-ramp READY stated.
     - reading the datasheet
   * - P9
     - Slow MOS at 85 C: output devices in triode 0.1 V from the rails; loop under 3 MHz.
     - serious
     - Output devices twice as wide; their ENH hold devices 1 um.
     - ``unity_gain_slow_hot`` (loop bench)
