// Phase gates and output buffers of the danpong sequencer.
// The owner bit and a copy of it delayed through a chain of kit delay cells make the four
// phases, so in each half the switch that opens follows the clock edge and the switch that
// closes follows the delayed copy. PD and CORE_RST open every switch directly, without
// waiting for the state flops. Every cell is instantiated by name so synthesis keeps them.

module danpong_sequencer_phases #(
  parameter int Stages = 11
) (
  input  logic PD,
  input  logic CORE_RST,
  input  logic phase_en,
  input  logic owner_a,
  input  logic hold_b,
  input  logic released,
  output logic PH1,
  output logic PH2,
  output logic PH3,
  output logic PH4,
  output logic REL,
  output logic READY,
  output logic EN
);

  logic run_n, closed_n;
  logic [Stages:0] delayed;
  logic owner_b, delayed_b;
  logic phase_1, phase_2, phase_3, phase_4, release_gated, pd_n;

  // asynchronous open
  (* keep *) sg13g2_nor2_1  run_gate   (.Y(run_n),    .A(PD),       .B(CORE_RST));
  (* keep *) sg13g2_nand2_1 phase_gate (.Y(closed_n), .A(phase_en), .B(run_n));

  // non-overlap delay
  assign delayed[0] = owner_a;

  for (genvar stage = 0; stage < Stages; stage++) begin : chain
    (* keep *) sg13g2_dlygate4sd3_1 delay (.X(delayed[stage+1]), .A(delayed[stage]));
  end

  // half B is held at zeroing until one clock after the release
  (* keep *) sg13g2_or2_1 hold_owner   (.X(owner_b),   .A(owner_a),         .B(hold_b));
  (* keep *) sg13g2_or2_1 hold_delayed (.X(delayed_b), .A(delayed[Stages]), .B(hold_b));

  // phase gates
  (* keep *) sg13g2_nor3_1 gate_ph1 (.Y(phase_1), .A(owner_a), .B(delayed[Stages]), .C(closed_n));
  (* keep *) sg13g2_and4_1 gate_ph2 (.X(phase_2), .A(owner_a), .B(delayed[Stages]), .C(phase_en), .D(run_n));
  (* keep *) sg13g2_nor3_1 gate_ph3 (.Y(phase_3), .A(owner_b), .B(delayed[Stages]), .C(closed_n));
  (* keep *) sg13g2_and4_1 gate_ph4 (.X(phase_4), .A(owner_b), .B(delayed_b),       .C(phase_en), .D(run_n));

  (* keep *) sg13g2_and2_1 gate_rel (.X(release_gated), .A(released), .B(run_n));
  (* keep *) sg13g2_inv_1  gate_en  (.Y(pd_n),          .A(PD));

  // output buffers
  (* keep *) sg13g2_buf_2 out_ph1   (.X(PH1),   .A(phase_1));
  (* keep *) sg13g2_buf_2 out_ph2   (.X(PH2),   .A(phase_2));
  (* keep *) sg13g2_buf_2 out_ph3   (.X(PH3),   .A(phase_3));
  (* keep *) sg13g2_buf_2 out_ph4   (.X(PH4),   .A(phase_4));
  (* keep *) sg13g2_buf_2 out_rel   (.X(REL),   .A(release_gated));
  (* keep *) sg13g2_buf_2 out_ready (.X(READY), .A(release_gated));
  (* keep *) sg13g2_buf_2 out_en    (.X(EN),    .A(pd_n));

endmodule
