// danpong sequencer: wake-up and ping-pong phases on VCORE
module danpong_sequencer (
  input  logic CLK,
  input  logic PD,
  input  logic CORE_RST,
  output logic PH1,
  output logic PH2,
  output logic PH3,
  output logic PH4,
  output logic REL,
  output logic READY,
  output logic EN
);

  logic phase_en, owner_a, hold_b, released;

  danpong_sequencer_state state (
    .CLK      (CLK),
    .PD       (PD),
    .CORE_RST (CORE_RST),
    .phase_en (phase_en),
    .owner_a  (owner_a),
    .hold_b   (hold_b),
    .released (released)
  );

  danpong_sequencer_phases phases (
    .PD       (PD),
    .CORE_RST (CORE_RST),
    .phase_en (phase_en),
    .owner_a  (owner_a),
    .hold_b   (hold_b),
    .released (released),
    .PH1      (PH1),
    .PH2      (PH2),
    .PH3      (PH3),
    .PH4      (PH4),
    .REL      (REL),
    .READY    (READY),
    .EN       (EN)
  );

endmodule
