// Wake-up and owner state of the danpong sequencer.
// PD and CORE_RST reset it asynchronously, and the release passes two flops on the gated
// clock. We then wait two 4-clock slots with phase_en low, zero both halves for one slot,
// release the output with half A in the signal path and toggle the owner every slot.
// With phase_en high every value of owner_a and hold_b is a legal phase state.

module danpong_sequencer_state (
  input  logic CLK,
  input  logic PD,
  input  logic CORE_RST,
  output logic phase_en,
  output logic owner_a,
  output logic hold_b,
  output logic released
);

  logic run_n;
  logic clock;
  logic sync_first, sync_done;
  logic [1:0] count;
  logic slot_end;

  assign run_n = ~(PD | CORE_RST);

  // clock gate
  (* keep *)
  sg13g2_lgcp_1 clock_gate (
    .GCLK (clock),
    .CLK  (CLK),
    .GATE (run_n)
  );

  // reset synchroniser
  // The first flop samples run_n instead of a tie cell. It is high whenever the flop is
  // out of reset, and it saves a cell.
  always_ff @(posedge clock or negedge run_n)
    if (!run_n) begin
      sync_first <= 1'b0;
      sync_done  <= 1'b0;
    end else begin
      sync_first <= run_n;
      sync_done  <= sync_first;
    end

  // slot counter
  // A 2-bit Johnson counter has no unused states and needs no adder.
  always_ff @(posedge clock or negedge sync_done)
    if (!sync_done)
      count <= 2'b00;
    else
      count <= {count[0], ~count[1]};

  assign slot_end = count[1] & ~count[0];

  // phase state
  // While phase_en is low, hold_b marks the second wait slot and owner_a is cleared, so
  // both have settled through the delay chain before phase_en rises into joint zeroing.
  // From there owner_a toggles at every slot end: the first toggle is the release, and
  // hold_b keeps half B zeroing until one clock after it.
  always_ff @(posedge clock or negedge sync_done)
    if (!sync_done) begin
      phase_en <= 1'b0;
      owner_a  <= 1'b0;
      hold_b   <= 1'b0;
    end else if (!phase_en) begin
      phase_en <= hold_b & ~owner_a & slot_end;
      owner_a  <= 1'b0;
      hold_b   <= hold_b | slot_end;
    end else begin
      owner_a  <= owner_a ^ slot_end;
      hold_b   <= hold_b & ~owner_a;
    end

  assign released = phase_en & (owner_a | ~hold_b);

endmodule
