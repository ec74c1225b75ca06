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

  // an unknown swallow value from logic still in reset keeps the last modulus
  task automatic load;
    if (!$isunknown(swallow)) modulus = 16 + swallow;
  endtask

  // swallow is taken only at terminal count, as the counter retimes it
  always @(posedge clk or posedge div_rst) begin
    if (div_rst) begin
      count = 0;
      load();
      terminal = 0;
    end else begin
      count++;
      if (count == modulus) begin
        count = 0;
        load();
        terminal = 1;
      end else if (count == modulus / 2)
        terminal = 0;
    end
  end

  // held in reset, the counter follows the swallow value
  always @(swallow) if (div_rst) load();

  always @(terminal) fdiv <= #(fit.div_delay_s * 1e12) terminal;
endmodule
