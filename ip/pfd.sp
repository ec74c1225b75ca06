.subckt pfd ref fdiv up upb dn dnb vdd vss

* up flip-flop
* the arm node charges while ref is low and the reset clears it, so a reset that lands
* while ref is still high keeps the state clear until the next rising edge
XParmu1 preu rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XParmu2 armu ref preu vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNclru armu rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsetu1 stu ref setu vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XNsetu2 setu armu vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPclru riseu armu vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
Xrclru riseu stu vss rppd w=0.5u l=7u $ about 3.6 kohm

* down flip-flop
XParmd1 pred rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XParmd2 armd fdiv pred vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNclrd armd rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsetd1 std fdiv setd vss sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u $ wider than the up side because dnb loads std with a pmos gate that turns on as it falls
XNsetd2 setd armd vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u
XPclrd rised armd vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
Xrclrd rised std vss rppd w=0.5u l=7u

* reset: nor of both state nodes
* The state nodes rise through rppd, so a resistor sets much of the pulse width. A gate
* delay alone spreads about 1.9 to 1 from ss_hot to ff_cold, which leaves no room in the
* 150 to 300 ps window.
XPnor1 k stu vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPnor2 rst std k vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNnor1 rst stu vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XNnor2 rst std vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* outputs
* an always-on pass gate matches the inverter delay of the complement. The dn pass gate
* is wider because dnb drives a pmos gate, the upb pass gate narrower for the nmos gate.
XNinvup up stu vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPinvup up stu vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNpassup upb vdd stu vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPpassup upb vss stu vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XNinvdn dn std vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPinvdn dn std vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNpassdn dnb vdd std vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XPpassdn dnb vss std vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

Cup up vss 1f $ wire estimate
Cupb upb vss 1f $ wire estimate
Cdn dn vss 1f $ wire estimate
Cdnb dnb vss 1f $ wire estimate
Cstu stu vss 0.5f $ wire estimate
Cstd std vss 0.5f $ wire estimate
.ends pfd
