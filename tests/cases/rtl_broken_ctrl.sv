// stand-in for ctrl whose band register has no reset, to give the reset test
// six unknown bits: band[2:0] and the same bits read back through reg_rdata
module ctrl (
  input  logic       ref_clk,
  input  logic       fdiv,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [2:0] band,
  output logic [2:0] swallow,
  output logic       cp_en,
  output logic       preset,
  output logic       div_rst,
  output logic       clk_en,
  output logic       lock,
  output logic       lol);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      swallow <= 3'd2;
      cp_en   <= 1'b0;
      preset  <= 1'b1;
      div_rst <= 1'b0;
      clk_en  <= 1'b0;
      lock    <= 1'b0;
      lol     <= 1'b0;
    end else begin
      lock <= fdiv;
    end

  always_ff @(posedge ref_clk)
    band <= band + 3'd1;

  assign reg_rdata = reg_addr == 3'd3 ? {5'd0, band} : 8'd0;

endmodule
