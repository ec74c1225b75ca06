.subckt outbuf vco_out clk_en clk_out vdd vss

* clock gate, clk_out held low while clk_en is low
xgate gclk vco_out clk_en vdd vss sg13g2_lgcp_1

* four stages, taper about 3.4 after the first
XN1 b1 gclk vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 2.3 um of gate, a fan-out near one from the gate's 0.74/1.12 um output
XP1 b1 gclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrower than the nmos to give back the late rise of gclk through the gate's nand, for a duty cycle near 50 %
XN2 b2 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 b2 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3 b3 b2 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
XP3 b3 b2 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u
XN4 clk_out b3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XP4 clk_out b3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

Cclk clk_out vss 2f $ wire estimate
.ends outbuf
