.subckt pfd ref fdiv up upb dn dnb vdd vss

Xffup qup ref vdd rstb vdd vss sg13g2_dfrbpq_1
Xffdn qdn fdiv vdd rstb vdd vss sg13g2_dfrbpq_1

* reset: nand of both states, then a two-inverter delay
XPnand1 both qup vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPnand2 both qdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNnand1 both qup k vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNnand2 k qdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPdly1 late both vdd vdd sg13_lv_pmos w=0.3u l=0.18u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel for the reset delay
XNdly1 late both vss vss sg13_lv_nmos w=0.15u l=0.18u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly2 rstb late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly2 rstb late vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* outputs: an always-on pass gate matches the inverter delay of the complement
XNpassup up vdd qup vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPpassup up vss qup vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNinvup upb qup vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPinvup upb qup vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNpassdn dn vdd qdn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPpassdn dn vss qdn vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNinvdn dnb qdn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPinvdn dnb qdn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

Cup up vss 1f $ wire estimate
Cupb upb vss 1f $ wire estimate
Cdn dn vss 1f $ wire estimate
Cdnb dnb vss 1f $ wire estimate
.ends pfd
