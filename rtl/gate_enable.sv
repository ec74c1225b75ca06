module gate_enable (
  input  logic fdiv,
  input  logic lock,
  output logic clk_en);

  logic stage;
  logic ready;

  // lock clears every flip-flop here at once, because fdiv stops while the divider is
  // held in reset and could otherwise leave clk_en high; the latch clock gate keeps
  // clk_out free of runt pulses when the enable falls at any phase
  always_ff @(posedge fdiv or negedge lock)
    if (!lock) begin
      stage  <= 1'b0;
      ready  <= 1'b0;
      clk_en <= 1'b0;
    end else begin
      stage  <= 1'b1;
      ready  <= stage;
      clk_en <= ready;
    end

endmodule
