// Reset test of the danpong sequencer: no output may stay unknown after reset
// +reset=both asserts PD and CORE_RST together, +reset=core asserts CORE_RST with PD tied low.
// Compile with -DGATES for the gate netlist in build/sequencer.
`timescale 1ns / 1ps

module danpong_sequencer_reset;

  localparam realtime ClockPeriod = 625ns;
  localparam int WakeUpClocks = 14;

  logic CLK = 1'b0;
  logic PD = 1'bx;
  logic CORE_RST = 1'bx;
  real INP = 1.65;
  real OUT;
  logic OUT_DRIVEN, READY;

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

  always #(ClockPeriod / 2) CLK = ~CLK;

  wire [7:0] outputs = {dut.sequencer.PH1, dut.sequencer.PH2, dut.sequencer.PH3,
                        dut.sequencer.PH4, dut.sequencer.REL, READY, dut.sequencer.EN,
                        OUT_DRIVEN};
  string names [8] = '{"PH1", "PH2", "PH3", "PH4", "REL", "READY", "EN", "OUT_DRIVEN"};

`ifdef GATES
  wire gated_clock = dut.sequencer.\state.clock ;
`else
  wire gated_clock = dut.sequencer.state.clock;
`endif

  logic [7:0] unknown = 8'b0;

  task automatic sample(input string point);
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (outputs[7 - bit_index] !== 1'b0 && outputs[7 - bit_index] !== 1'b1) begin
        unknown[7 - bit_index] = 1'b1;
        $display("UNKNOWN: %s is %b %s", names[bit_index], outputs[7 - bit_index], point);
      end
  endtask

  initial begin
    string mode;
    int count;
    if (!$value$plusargs("reset=%s", mode) || (mode != "both" && mode != "core"))
      $fatal(1, "+reset=both or +reset=core is needed");

    // unknown start
    // Without it the test shows nothing, so it stops here and the runner fails.
    #(ClockPeriod * 3 / 4);
    if ({dut.sequencer.phase_en, dut.sequencer.owner_a, dut.sequencer.hold_b} !== 3'bxxx)
      $fatal(1, "the state flops did not start unknown");
    if (gated_clock !== 1'bx)
      $fatal(1, "the clock gate's latch did not start unknown");

    // reset
    if (mode == "both") begin
      PD = 1'b1;
      CORE_RST = 1'b1;
      #(2 * ClockPeriod);
      sample("with PD and CORE_RST high");
      CORE_RST = 1'b0;
      #(2 * ClockPeriod);
      sample("with PD high");
      PD = 1'b0;
    end else begin
      PD = 1'b0;
      CORE_RST = 1'b1;
      #(2 * ClockPeriod);
      sample("with CORE_RST high and PD low");
      CORE_RST = 1'b0;
    end

    // wake-up and ping-pong
    #(ClockPeriod / 3);
    sample("just after reset fell");
    repeat (WakeUpClocks + 4) @(posedge CLK);
    #(ClockPeriod / 3);
    sample("after the release");

    count = 0;
    for (int bit_index = 0; bit_index < 8; bit_index++) count += unknown[bit_index];
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
