// Self-checking testbench of the danpong sequencer, around the real-number model
`timescale 1ns / 1ps

module danpong_sequencer_tb;

  // clock and ping-pong timing
  localparam realtime ClockPeriod = 625ns;
  localparam int SlotClocks = 4;
  localparam int CycleClocks = 2 * SlotClocks;
  localparam realtime SampleDelay = 100ns;

  // Non-overlap at the sequencer's pins, with the typical Liberty delays annotated.
  // The gap is the 11-cell delay chain, about 4 ns at typ. The kit's fast and slow corners
  // scale the chain by 0.69 and 1.6, and the driver channels add up to 0.2 ns of skew, so a
  // gap of 2 to 6 ns here keeps the switch gates within their 1 to 10 ns at every corner.
  localparam realtime GapMin = 2ns;
  localparam realtime GapMax = 6ns;

  // PD and CORE_RST reach the pins through at most three gates and a buffer, about 0.5 ns
  // at typ.
  localparam realtime GateMax = 1ns;
  // the model's output stage may add its own delay after REL
  localparam realtime ModelSettle = 10ns;
  // a rise this soon after its partner's fall is a handover
  localparam realtime HandoverWindow = 300ns;
  // The longest way back to ping-pong is one clock to drop sync_done and a whole wake-up
  // (2 + 8 + 4 clocks).
  localparam int RecoverClocks = 15;

  // random trials, fixed seeds
  localparam int PdTrials = 32;
  localparam int CoreResetTrials = 16;
  integer pd_times_seed = 1601;
  integer core_reset_times_seed = 2002;

  // reset offsets after the switch that opens, all inside the gap
  realtime reset_gap_offsets [3] = '{0.3ns, 1ns, 1.7ns};

  logic CLK = 1'b0;
  logic PD = 1'bx;
  logic CORE_RST = 1'bx;
  real INP = 1.65;
  real OUT;
  logic OUT_DRIVEN, READY;

  // unity-gain follower
  danpong_model dut (
    .CLK        (CLK),
    .PD         (PD),
    .CORE_RST   (CORE_RST),
    .INP        (INP),
    .INN        (OUT),
    .OUT        (OUT),
    .OUT_DRIVEN (OUT_DRIVEN),
    .READY      (READY)
  );

  wire PH1 = dut.sequencer.PH1;
  wire PH2 = dut.sequencer.PH2;
  wire PH3 = dut.sequencer.PH3;
  wire PH4 = dut.sequencer.PH4;
  wire REL = dut.sequencer.REL;
  wire EN  = dut.sequencer.EN;

  always #(ClockPeriod / 2) CLK = ~CLK;

  // failure count
  int failures = 0;

  function automatic void fail(input string what);
    failures++;
    $display("FAIL: %0.3f ns: %s", $realtime, what);
  endfunction

  // kit delays
  // The kit's Verilog models carry zero delays, so the runner writes an SDF of the phase
  // gates and the delay chain from the typical Liberty and we annotate it here.
  initial begin
    string sdf;
    if (!$value$plusargs("sdf=%s", sdf))
      $fatal(1, "no +sdf= file: the non-overlap can't be checked without the kit delays");
    $sdf_annotate(sdf, dut.sequencer.phases);
  end

  // switch checks
  // blank while a deposit jumps the state, because the jump is no transition of the circuit
  logic blank = 1'b1;
  logic reset_held = 1'b0;

  always @(PH1, PH2, PH3, PH4) if (!blank) begin
    if (PH1 === 1'b1 && PH2 === 1'b1) fail("PH1 and PH2 high together: half A zeroes into X");
    if (PH3 === 1'b1 && PH4 === 1'b1) fail("PH3 and PH4 high together: half B zeroes into X");
    if (PH2 === 1'b1 && PH3 === 1'b1) fail("PH2 and PH3 high together: both halves drive X");
    if ((^{PH1, PH2, PH3, PH4}) === 1'bx) fail($sformatf("phases unknown: %b", {PH1, PH2, PH3, PH4}));
  end

  always @(REL, READY, EN, OUT_DRIVEN) if (!blank) begin
    if ((^{REL, READY, EN, OUT_DRIVEN}) === 1'bx)
      fail($sformatf("REL, READY, EN, OUT_DRIVEN unknown: %b", {REL, READY, EN, OUT_DRIVEN}));
  end

  // nothing closes or releases while PD or CORE_RST is high
  always @(posedge PH1) if (PD === 1'b1 || CORE_RST === 1'b1) fail("PH1 rose in reset");
  always @(posedge PH2) if (PD === 1'b1 || CORE_RST === 1'b1) fail("PH2 rose in reset");
  always @(posedge PH3) if (PD === 1'b1 || CORE_RST === 1'b1) fail("PH3 rose in reset");
  always @(posedge PH4) if (PD === 1'b1 || CORE_RST === 1'b1) fail("PH4 rose in reset");
  always @(posedge REL) if (PD === 1'b1 || CORE_RST === 1'b1) fail("REL rose in reset");
  always @(posedge READY) if (PD === 1'b1 || CORE_RST === 1'b1) fail("READY rose in reset");
  always @(posedge EN) if (PD === 1'b1) fail("EN rose with PD high");

  // everything stays off for as long as reset_held is set
  always @(PH1, PH2, PH3, PH4, REL, READY, OUT_DRIVEN) if (reset_held)
    if ({PH1, PH2, PH3, PH4, REL, READY, OUT_DRIVEN} !== 7'b0)
      fail($sformatf("output on in reset: PH1..4 REL READY OUT_DRIVEN = %b",
                     {PH1, PH2, PH3, PH4, REL, READY, OUT_DRIVEN}));

  // non-overlap
  // The switch that opens falls on the clock edge and the one that closes rises after the
  // delay chain. A rise with no recent fall of its partner is a wake-up, not a handover.
  realtime fall_1 = -1s, fall_2 = -1s, fall_3 = -1s, fall_4 = -1s;
  realtime gap_least = 1s, gap_most = 0s;
  int handovers = 0;

  always @(negedge PH1) fall_1 = $realtime;
  always @(negedge PH2) fall_2 = $realtime;
  always @(negedge PH3) fall_3 = $realtime;
  always @(negedge PH4) fall_4 = $realtime;

  function automatic void check_gap(input string pair, input realtime fall);
    realtime gap;
    if (blank) return;
    gap = $realtime - fall;
    if (gap > HandoverWindow) return;
    handovers++;
    if (gap < gap_least) gap_least = gap;
    if (gap > gap_most) gap_most = gap;
    if (gap < GapMin || gap > GapMax)
      fail($sformatf("%s: gap %0.3f ns outside %0.1f to %0.1f ns", pair, gap / 1ns,
                     GapMin / 1ns, GapMax / 1ns));
  endfunction

  always @(posedge PH2) check_gap("PH1 falls, PH2 rises", fall_1);
  always @(posedge PH1) check_gap("PH2 falls, PH1 rises", fall_2);
  always @(posedge PH4) check_gap("PH3 falls, PH4 rises", fall_3);
  always @(posedge PH3) check_gap("PH4 falls, PH3 rises", fall_4);

  // edge times for the wake-up
  realtime en_rise, zero_rise, rel_rise, ready_rise, driven_rise;
  always @(posedge EN) en_rise = $realtime;
  always @(posedge PH4) if (REL === 1'b0) zero_rise = $realtime;
  always @(posedge REL) rel_rise = $realtime;
  always @(posedge READY) ready_rise = $realtime;
  always @(posedge OUT_DRIVEN) driven_rise = $realtime;

  // ping-pong
  // Sampled after each clock edge: one half carries the signal while the other zeroes, the
  // owner changes every SlotClocks clocks, and the output is released.
  task automatic check_running(input string label, input int clocks);
    logic [3:0] phases, last;
    int run;
    bit changed;
    changed = 0;
    run = 0;
    last = 4'bx;
    repeat (clocks) begin
      @(posedge CLK);
      #(SampleDelay);
      phases = {PH1, PH2, PH3, PH4};
      if (phases !== 4'b0101 && phases !== 4'b1010)
        fail($sformatf("%s: PH1..4 = %b, not a ping-pong phase", label, phases));
      if ({REL, READY, EN, OUT_DRIVEN} !== 4'b1111)
        fail($sformatf("%s: REL READY EN OUT_DRIVEN = %b while running", label,
                       {REL, READY, EN, OUT_DRIVEN}));
      if (phases === last) begin
        run++;
      end else begin
        if (changed && run != SlotClocks)
          fail($sformatf("%s: a half owned X for %0d clocks, not %0d", label, run, SlotClocks));
        if (last !== 4'bx) changed = 1;
        run = 1;
      end
      if (run > SlotClocks)
        fail($sformatf("%s: a half owned X for %0d clocks", label, run));
      last = phases;
    end
  endtask

  // wake-up
  // Called as PD or CORE_RST falls. From the first clock edge after that, the sequencer
  // synchronises for 2 clocks and waits 8, zeroes both halves for 4 and then releases.
  task automatic check_wake_up(input string label, input bit by_pd);
    realtime start;
    logic [3:0] phases;
    bit zeroing;
    int clocks;
    start = $realtime;
    zero_rise = -1s;
    rel_rise = -1s;
    ready_rise = -1s;
    driven_rise = -1s;
    zeroing = 0;

    if (by_pd) begin
      #(GateMax);
      if (EN !== 1'b1 || $realtime - en_rise > GateMax)
        fail($sformatf("%s: EN not high within %0.1f ns of PD falling", label, GateMax / 1ns));
    end

    for (clocks = 0; clocks < RecoverClocks && REL !== 1'b1; clocks++) begin
      @(posedge CLK);
      #(SampleDelay);
      if (REL === 1'b1) break;
      phases = {PH1, PH2, PH3, PH4};
      if (EN !== 1'b1) fail($sformatf("%s: EN low during wake-up", label));
      if (READY !== 1'b0) fail($sformatf("%s: READY before REL", label));
      if (OUT_DRIVEN !== 1'b0) fail($sformatf("%s: OUT driven before REL", label));
      if (phases === 4'b1001)
        zeroing = 1;
      else if (phases !== 4'b0000 || zeroing)
        fail($sformatf("%s: PH1..4 = %b before release", label, phases));
    end

    if (REL !== 1'b1) begin
      fail($sformatf("%s: no release within %0d clocks", label, RecoverClocks));
      return;
    end
    if (zero_rise < start) begin
      fail($sformatf("%s: released without zeroing both halves", label));
    end else begin
      if (zero_rise - start <= 9 * ClockPeriod || zero_rise - start > 10 * ClockPeriod + GateMax)
        fail($sformatf("%s: joint zeroing %0.1f ns after the reset fell, not after 2 + 8 clocks",
                       label, (zero_rise - start) / 1ns));
      if (rel_rise - zero_rise < SlotClocks * ClockPeriod - GateMax ||
          rel_rise - zero_rise > SlotClocks * ClockPeriod + GateMax)
        fail($sformatf("%s: joint zeroing lasted %0.1f ns, not %0d clocks", label,
                       (rel_rise - zero_rise) / 1ns, SlotClocks));
    end
    if (ready_rise < rel_rise || ready_rise - rel_rise > GateMax)
      fail($sformatf("%s: READY did not follow REL", label));
    if (driven_rise < rel_rise || driven_rise - rel_rise > ModelSettle)
      fail($sformatf("%s: OUT_DRIVEN did not follow REL", label));

    check_running({label, ", after release"}, 3 * CycleClocks);
  endtask

  // reset held
  // PD drops EN too, CORE_RST leaves it to PD.
  task automatic check_off(input string label, input realtime hold, input bit by_pd);
    #(GateMax);
    if ({PH1, PH2, PH3, PH4, REL, READY} !== 6'b0)
      fail($sformatf("%s: PH1..4 REL READY = %b %0.1f ns after reset", label,
                     {PH1, PH2, PH3, PH4, REL, READY}, GateMax / 1ns));
    if (EN !== !by_pd)
      fail($sformatf("%s: EN = %b in reset", label, EN));
    #(ModelSettle - GateMax);
    if (OUT_DRIVEN !== 1'b0) fail($sformatf("%s: OUT still driven in reset", label));
    reset_held = 1'b1;
    #(hold - ModelSettle);
    reset_held = 1'b0;
  endtask

  task automatic pulse_pd(input string label, input realtime hold);
    PD = 1'b1;
    check_off(label, hold, 1);
    PD = 1'b0;
    check_wake_up(label, 1);
  endtask

  task automatic pulse_core_reset(input string label, input realtime hold);
    CORE_RST = 1'b1;
    check_off(label, hold, 0);
    CORE_RST = 1'b0;
    check_wake_up(label, 0);
  endtask

  task automatic draw(inout integer seed, input realtime low, input realtime high,
                      output realtime value);
    value = low + ($unsigned($random(seed)) % 1000000) / 1.0e6 * (high - low);
  endtask

  // reset in the gap
  // Wait for the switch that opens and assert the reset before its partner closes.
  task automatic reset_in_gap(input string label, input bit owner_to_b, input realtime offset,
                              input bit by_pd);
    @(posedge CLK);
    if (owner_to_b) @(negedge PH2);
    else @(negedge PH1);
    #(offset);
    if (owner_to_b ? PH1 !== 1'b0 : PH2 !== 1'b0)
      fail($sformatf("%s: the reset missed the gap", label));
    if (by_pd) pulse_pd(label, 1us);
    else pulse_core_reset(label, 1us);
  endtask

  // recovery
  // The state flops are sync_first, sync_done, count, phase_en, owner_a and hold_b, 128
  // combinations. Walking the RTL's next-state function from reset with run_n high reaches
  // 23 of them, 15 up to the release and 8 on the ping-pong loop, and PD or CORE_RST only
  // lead back to reset. We deposit all 128, since a supply glitch can leave the flops anywhere.
  task deposit(input logic [6:0] state);
    @(posedge CLK);
    #(SampleDelay);
    blank = 1'b1;
    force dut.sequencer.state.sync_first = state[6];
    force dut.sequencer.state.sync_done  = state[5];
    force dut.sequencer.state.count      = state[4:3];
    force dut.sequencer.state.phase_en   = state[2];
    force dut.sequencer.state.owner_a    = state[1];
    force dut.sequencer.state.hold_b     = state[0];
    #1ns;
    release dut.sequencer.state.sync_first;
    release dut.sequencer.state.sync_done;
    release dut.sequencer.state.count;
    release dut.sequencer.state.phase_en;
    release dut.sequencer.state.owner_a;
    release dut.sequencer.state.hold_b;
    #(2 * GapMax);
    blank = 1'b0;
  endtask

  initial begin
    realtime wait_time, hold;
    string label;

    // power-up with both resets
    #10ns;
    PD = 1'b1;
    CORE_RST = 1'b1;
    #(2 * GateMax);
    blank = 1'b0;
    check_off("PD and CORE_RST at power-up", 2us, 1);
    CORE_RST = 1'b0;
    check_off("PD alone", 3us, 1);
    draw(pd_times_seed, 0ns, ClockPeriod, wait_time);
    #(wait_time);
    PD = 1'b0;
    check_wake_up("first wake-up", 1);

    // PD at random times, from any phase and during wake-up
    for (int trial = 0; trial < PdTrials; trial++) begin
      label = $sformatf("PD trial %0d", trial);
      draw(pd_times_seed, 0ns, CycleClocks * ClockPeriod, wait_time);
      draw(pd_times_seed, 20ns, 3us, hold);
      #(wait_time);
      if (trial % 4 == 3) begin
        label = {label, " during wake-up"};
        PD = 1'b1;
        #(hold);
        PD = 1'b0;
        draw(pd_times_seed, 0ns, 14 * ClockPeriod, wait_time);
        #(wait_time);
      end
      pulse_pd(label, hold);
    end

    // PD and CORE_RST inside the non-overlap gap
    foreach (reset_gap_offsets[index]) begin
      reset_in_gap($sformatf("PD in the gap A to B, %0.1f ns", reset_gap_offsets[index] / 1ns),
                   1, reset_gap_offsets[index], 1);
      reset_in_gap($sformatf("PD in the gap B to A, %0.1f ns", reset_gap_offsets[index] / 1ns),
                   0, reset_gap_offsets[index], 1);
    end
    reset_in_gap("CORE_RST in the gap A to B", 1, 1ns, 0);
    reset_in_gap("CORE_RST in the gap B to A", 0, 1ns, 0);

    // CORE_RST at random times
    for (int trial = 0; trial < CoreResetTrials; trial++) begin
      label = $sformatf("CORE_RST trial %0d", trial);
      draw(core_reset_times_seed, 0ns, CycleClocks * ClockPeriod, wait_time);
      draw(core_reset_times_seed, 20ns, 3us, hold);
      #(wait_time);
      pulse_core_reset(label, hold);
    end

    // recovery from every state
    for (int state = 0; state < 128; state++) begin
      deposit(state[6:0]);
      repeat (RecoverClocks) @(posedge CLK);
      check_running($sformatf("recovery from state %b", state[6:0]), 2 * CycleClocks);
    end

    if (handovers == 0) fail("no handover seen");
    $display("note: %0d handovers, gaps %0.3f to %0.3f ns", handovers, gap_least / 1ns,
             gap_most / 1ns);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
