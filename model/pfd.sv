`timescale 1ps/1fs

module pfd (
  input  logic ref_clk,
  input  logic fdiv,
  output logic up,
  output logic dn);

  initial begin
    up = 0;
    dn = 0;
  end

  always @(posedge ref_clk) up = 1;
  always @(posedge fdiv) dn = 1;

  // both flip-flops clear together after the reset delay
  always begin
    wait (up && dn);
    #(fit.pfd_reset_s * 1e12);
    up = 0;
    dn = 0;
  end
endmodule
