`timescale 1ps/1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic       cp_en,
  input  logic [2:0] band,
  input  real        vctrl,
  output real        i_out);

  real source, sink;

  initial i_out = 0;

  // the up source cannot lift vctrl above vdd nor the down sink pull it below ground
  always @(up, dn, cp_en, band, vctrl) begin
    source = 0.0;
    sink = 0.0;
    if (cp_en && up && vctrl < fit.vdd) source = fit.iup(band, vctrl);
    if (cp_en && dn && vctrl > 0.0) sink = fit.idn(band, vctrl);
    i_out = source - sink;
  end
endmodule
