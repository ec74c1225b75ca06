`timescale 1ps/1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  real        offset_s,
  input  logic       cp_en,
  input  logic [2:0] band,
  input  real        vctrl,
  output real        i_out);

  real source, sink, delivered, rest, t_last, now;
  bit resetting;

  initial begin
    i_out = 0;
    delivered = 0;
    rest = 0;
    t_last = 0;
    resetting = 0;
  end

  always @(up, dn, cp_en, band, vctrl) begin
    // charge of this comparison so far
    now = $realtime * 1e-12;
    delivered += i_out * (now - t_last);
    t_last = now;
    if (!up && !dn) delivered = 0;

    // up alone or down alone: the DC currents
    source = 0.0;
    sink = 0.0;
    if (cp_en && up && !dn) source = fit.iup(band, vctrl);
    if (cp_en && dn && !up) sink = fit.idn(band, vctrl);

    // with both set, the rest of the charge of this offset at the present vctrl flows over the
    // reset time
    if (up && dn && !resetting) rest = (fit.charge(band, vctrl, offset_s) - delivered) / fit.pfd_reset_s;
    resetting = up && dn;
    if (cp_en && resetting && rest > 0) source = rest;
    if (cp_en && resetting && rest < 0) sink = -rest;

    // the up source cannot lift vctrl above vdd nor the down sink pull it below ground
    if (vctrl >= fit.vdd) source = 0.0;
    if (vctrl <= 0.0) sink = 0.0;
    i_out = source - sink;
  end
endmodule
