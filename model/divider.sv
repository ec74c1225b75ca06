`timescale 1ps/1fs

module divider (
  input  logic       clk,
  input  logic [2:0] swallow,
  input  logic       div_rst,
  output logic       fdiv);

  int count, modulus;
  logic terminal;

  initial begin
    count = 0;
    modulus = 16;
    terminal = 0;
    fdiv = 0;
  end

  // swallow is taken only at terminal count, as the counter retimes it
  always @(posedge clk or posedge div_rst) begin
    if (div_rst) begin
      count = 0;
      modulus = 16 + swallow;
      terminal = 0;
    end else begin
      count++;
      if (count == modulus) begin
        count = 0;
        modulus = 16 + swallow;
        terminal = 1;
      end else if (count == modulus / 2)
        terminal = 0;
    end
  end

  // a release takes the swallow value of that moment
  always @(negedge div_rst) modulus = 16 + swallow;

  always @(terminal) fdiv <= #(fit.div_delay_s * 1e12) terminal;
endmodule
