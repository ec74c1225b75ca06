* behavioural stand-in: a buffer with 1 kohm of output resistance, gated by clk_en
.subckt outbuf vco_out clk_en clk_out vdd vss
bdrive drive vss v=v(vco_out)*(v(clk_en) > v(vdd)/2 ? 1 : 0)
rout drive clk_out 1e3
.ends outbuf
