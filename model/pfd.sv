`timescale 1ps/1fs

module pfd (
  input  logic ref_clk,
  input  logic fdiv,
  output logic up,
  output logic dn,
  output real  offset_s);

  real t_ref, t_fdiv;

  initial begin
    up = 0;
    dn = 0;
    offset_s = 0;
  end

  // the offset is set before the second flip-flop, so the pump reads it with both set
  always @(posedge ref_clk) begin
    if (!up) t_ref = $realtime * 1e-12;
    if (dn && !up) offset_s = t_fdiv - t_ref;
    up = 1;
  end

  always @(posedge fdiv) begin
    if (!dn) t_fdiv = $realtime * 1e-12;
    if (up && !dn) offset_s = t_fdiv - t_ref;
    dn = 1;
  end

  // both flip-flops clear together after the reset delay
  always begin
    wait (up && dn);
    #(fit.pfd_reset_s * 1e12);
    up = 0;
    dn = 0;
  end
endmodule
