.subckt outbuf vco_out clk_out vdd vss

* four stages, taper about 3.4
XN1 b1 vco_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, the level restorer drives it
XP1 b1 vco_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN2 b2 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 b2 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3 b3 b2 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
XP3 b3 b2 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u
XN4 clk_out b3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XP4 clk_out b3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

Cclk clk_out vss 2f $ wire estimate
.ends outbuf
