output clock gate toggled at 16 phases of a 1.0 GHz oscillator, into the clock tree root

Vdd vdd 0 {vdd}
Vob vdd_ob 0 {vdd}
Vopen vdd_open 0 {vdd}
Vshut vdd_shut 0 {vdd}

* oscillator, 50 % at the source, through a buffer as strong as the level restorer and
* into the divider's input and the oscillator's wire estimate
Vclk clk_src 0 pulse(0 {vdd} 0.5n 10p 10p 490p 1n)
Xclk vco_out clk_src vdd 0 sg13g2_buf_4
Xdiv div_in vco_out vdd 0 sg13g2_inv_4
Cdiv div_in 0 20f
Cwire vco_out 0 10f

* enable period of 8 + 1/16 oscillator periods, high for 4 + 1/32, so that its 16 rising
* and 16 falling edges fall on 32 phases spread evenly over the period
Ven en_src 0 pulse(0 {vdd} 3n 20p 20p 4.01125n 8.0625n)
Xen clk_en en_src vdd 0 sg13g2_buf_1

Xdut vco_out clk_en clk_out vdd_ob 0 outbuf
Ctree clk_out 0 200f

* the gate alone, open and shut, each into a copy of the first stage on the bench supply
Xclk_alone clk_alone clk_src vdd 0 sg13g2_buf_2
Xtie_open en_open vdd 0 sg13g2_tiehi
Xtie_shut en_shut vdd 0 sg13g2_tielo
Xgate_open g_open clk_alone en_open vdd_open 0 sg13g2_lgcp_1
Xgate_shut g_shut clk_alone en_shut vdd_shut 0 sg13g2_lgcp_1
XN_open n_open g_open 0 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XP_open n_open g_open vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN_shut n_shut g_shut 0 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XP_shut n_shut g_shut vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=trap
.save v(vco_out) v(clk_en) v(clk_out) i(Vob) i(Vopen) i(Vshut)
.tran 2p 135n 0 2p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata outbuf_gate.txt v(vco_out) v(clk_en) v(clk_out) i(Vob) i(Vopen) i(Vshut)
quit 0
.endc
.end
