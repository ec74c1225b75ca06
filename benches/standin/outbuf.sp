* behavioural stand-in: a buffer with 1 kohm of output resistance
.subckt outbuf vco_out clk_out vdd vss
bdrive drive vss v=v(vco_out)
rout drive clk_out 1e3
.ends outbuf
