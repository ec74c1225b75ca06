.subckt ringreg vref iamp vring vdd vss

* series regulator for the ring and its starving devices: vring = vref (11/6), about 1.0 v
* from the bias's filtered bandgap reference, 0.14 v below the lowest supply of 1.14 v.
* one loop: the error currents of two complementary pairs drive a pmos diode, and the pass
* device is that diode's mirror at 200 times its width. the diode holds the pass gate at a
* fixed vsg from vdd, so supply ripple reaches vring only through the pass device's drain
* conductance and the loop's finite gain. the output is decoupled with nmos gate capacitance;
* most of it sits behind a series resistor whose zero holds the phase margin near the
* diode's pole (f_t of the pass over 200).

* bias of the pmos pair's tail, 10 uA from iamp
xab pab iamp vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xap pab pab vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos pair, fb against vref, 120 uA tail. 0.5 um fingers of 8 um each, separate devices
* below the 1 um merge length; wide for a weak-inversion gm/i near 20, which sets the loop gain
xa1_1 oan fb tn vss sg13_lv_nmos w=8u l=0.5u as=1.52p ad=1.52p ps=8.38u pd=8.38u
xa1_2 oan fb tn vss sg13_lv_nmos w=8u l=0.5u as=1.52p ad=1.52p ps=8.38u pd=8.38u
xa1_3 oan fb tn vss sg13_lv_nmos w=8u l=0.5u as=1.52p ad=1.52p ps=8.38u pd=8.38u
xa1_4 oan fb tn vss sg13_lv_nmos w=8u l=0.5u as=1.52p ad=1.52p ps=8.38u pd=8.38u
xa2_1 gp vref tn vss sg13_lv_nmos w=8u l=0.5u as=1.52p ad=1.52p ps=8.38u pd=8.38u
xa2_2 gp vref tn vss sg13_lv_nmos w=8u l=0.5u as=1.52p ad=1.52p ps=8.38u pd=8.38u
xa2_3 gp vref tn vss sg13_lv_nmos w=8u l=0.5u as=1.52p ad=1.52p ps=8.38u pd=8.38u
xa2_4 gp vref tn vss sg13_lv_nmos w=8u l=0.5u as=1.52p ad=1.52p ps=8.38u pd=8.38u
xa3 oan oan vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u  $ mirror load, 60 uA at 0.35 v of overdrive
xa4 gp oan vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xa5 tn iamp vss vss sg13_lv_nmos w=24u l=1u ng=12 as=4.56p ad=4.56p ps=28.56u pd=28.56u  $ twelve units of iamp's 2u/1u, 120 uA

* pmos pair for the cold slow corner, where the nmos pair's tail is left under 0.1 v;
* 120 uA tail from pab
xb1 obn fb tp vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=12.16p ad=12.16p ps=70.08u pd=70.08u
xb2 gp vref tp vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=12.16p ad=12.16p ps=70.08u pd=70.08u
xb3 obn obn vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.52p ad=1.52p ps=9.52u pd=9.52u
xb4 gp obn vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.52p ad=1.52p ps=9.52u pd=9.52u
xb5 tp pab vdd vdd sg13_lv_pmos w=48u l=1u ng=12 as=9.12p ad=9.12p ps=52.56u pd=52.56u  $ twelve times xap

* pass device and its gate diode. 0.5 um, the shortest length merged with ng, for its drain
* conductance; 1000 um so that 2 ma leaves it in saturation with 0.2 v of drop at tt. 200 to
* 1, so the pairs' error current of up to 120 uA covers loads from 0 to 2 ma or more
xgd gp gp vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpass vring gp vdd vdd sg13_lv_pmos w=1000u l=0.5u ng=100 as=190p ad=190p ps=1038u pd=1038u

* divider: eleven equal rppd units, five above fb and six below, 29 ua at 1.0 v
xr1 vring f1 vss rppd w=1u l=12u
xr2 f1 f2 vss rppd w=1u l=12u
xr3 f2 f3 vss rppd w=1u l=12u
xr4 f3 f4 vss rppd w=1u l=12u
xr5 f4 fb vss rppd w=1u l=12u
xr6 fb f6 vss rppd w=1u l=12u
xr7 f6 f7 vss rppd w=1u l=12u
xr8 f7 f8 vss rppd w=1u l=12u
xr9 f8 f9 vss rppd w=1u l=12u
xr10 f9 f10 vss rppd w=1u l=12u
xr11 f10 vss vss rppd w=1u l=12u

* decoupling, nmos gate at vring, 12.4 ff/um2 at 1.0 v (tt). 4 pf direct for the ring's
* switching charge, and 40 pf behind about 0.2 kohm: the zero near 20 mhz lifts the phase
* margin at the loop's crossover of 20 to 90 mhz. without it the margin is 12 to 26 deg at tt
* and ff_cold
xdc vss vring vss vss sg13_lv_nmos w=80u l=4u ng=8 as=15.2p ad=15.2p ps=87.6u pd=87.6u
xrz vring vz vss rppd w=4u l=3u
xdz vss vz vss vss sg13_lv_nmos w=800u l=4u ng=80 as=152p ad=152p ps=876u pd=876u

* wire estimates, 0.1 ff per um
cwg gp vss 20f
cwf fb vss 5f
cwr vring vss 30f
.ends
