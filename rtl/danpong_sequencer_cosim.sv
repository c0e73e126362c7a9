// Top of the d_cosim model: the state module's gate netlist under a timescale
`timescale 1ns / 1ps

module danpong_sequencer_cosim (
  input  wire CLK,
  input  wire PD,
  input  wire CORE_RST,
  output wire phase_en,
  output wire owner_a,
  output wire hold_b,
  output wire released
);

  danpong_sequencer_state state (
    .CLK      (CLK),
    .PD       (PD),
    .CORE_RST (CORE_RST),
    .phase_en (phase_en),
    .owner_a  (owner_a),
    .hold_b   (hold_b),
    .released (released)
  );

endmodule
