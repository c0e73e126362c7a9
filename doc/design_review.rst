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
     - ``thd.thd_db`` at every corner; ``loop`` prints fu of both halves from 0.1 V to VDD - 0.1 V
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
     - ``startup`` ramps VDD and VCORE in both orders with PD tied low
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
     - Complementary switches with half-size dummies. The capacitor's excursion while the pair is
       off is bounded by the switch charge.
     - ``offset`` dwells at 0.1 V from power-up to two cycles after READY (about 21 us), then
       climbs to VDD - 0.1 V in 0.2 V steps, one cycle each, and every level's first cycle is
       judged. Ten cycles of dwell would put the record over the run-time budget
   * - D11
     - 74 dB of loop gain with 170 uA in the load left 339 uV of offset at the rails.
     - moderate
     - The offset budget asks for 78 dB at the rails.
     - ``offset`` at ff_hot, 0.1 V and VDD - 0.1 V
   * - R1
     - An output stage enabled by PD alone drives OUT while both halves are still off X.
     - serious
     - The sequencer's REL has its own driver channel; the output devices conduct only with REL
       and the bias enable both high, and X is clamped to VMID until then.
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
