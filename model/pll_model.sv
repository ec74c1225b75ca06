`timescale 1ps/1fs

module pll_model (
  input  logic       ref_clk,
  input  logic [2:0] band,
  input  logic [2:0] swallow,
  input  logic       cp_en,
  input  logic       preset,
  input  logic       div_rst,
  output logic       fdiv,
  output real        vctrl,
  output real        freq);

  logic up, dn, vco_out, strobe;
  real i_pump, i_strike, g_preset, v_preset, vc1, offset_s;

  fit_file fit ();

  pfd detector (.ref_clk, .fdiv, .up, .dn, .offset_s);

  cp pump (.up, .dn, .offset_s, .cp_en, .band, .vctrl, .i_out(i_pump));

  preset_path buffer (.preset, .g_out(g_preset), .v_out(v_preset));

  strike source (.i_out(i_strike));

  lpf filter (.strobe, .i_pump, .i_strike, .g_preset, .v_preset, .vctrl, .vc1);

  vco oscillator (.band, .vctrl, .out(vco_out), .strobe, .freq);

  divider counter (.clk(vco_out), .swallow, .div_rst, .fdiv);
endmodule
