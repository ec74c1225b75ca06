.subckt bias iunit iamp vmid vdd vss

* constant-gm core
xn1 iamp iamp vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ iamp reference, about 10 uA per 2u/1u
xn2 pb iamp ns vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ k = 4
xrs ns vss vss rppd w=0.5u l=21.6u
xp1 iamp pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 pb pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
xs1 sx vss vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak pull-up, under 1 uA
xs2 sx iamp vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 pb sx vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vmid reference, 11/24 of vdd
xrt vdd vref vss rppd w=0.5u l=100u
xrb vref vss vss rppd w=0.5u l=84.6u

* vmid buffer, complementary input pair for 1.14 v
xa1 oan vmid tn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa2 ug vref tn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa3 oan oan vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4 ug oan vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa5 tn iamp vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1 obn vmid tp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb2 ug vref tp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb3 obn obn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb4 ug obn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb5 tp pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* unit current
* the buffer output ug drives xu, whose drain is vmid, so xu carries vmid/r_u and
* its gate, filtered, serves as iunit. r_u is three units of the oscillator's r_d.
xu vmid ug vdd vdd sg13_lv_pmos w=40u l=5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ about 53 uA at tt; w/l 8 doubles the overdrive of 16u/1u, which halves the white noise against the current, and 200 um2 of gate cut the flicker
xru1 vmid ru1 vss rppd w=1u l=13.3u
xru2 ru1 ru2 vss rppd w=1u l=13.3u
xru3 ru2 vss vss rppd w=1u l=13.3u

* iunit filter
* 20 kohm into the oscillator's 1800 um2 of mirror gate, a pole near 0.3 mhz, well under
* the loop's 1.6 to 2.8 mhz. its own noise sets the value: a larger r adds more than
* it filters, and bias start bounds the time constant.
xrf ug iunit vss rppd w=0.5u l=38.46u

* wire estimate
cwu iunit vss 20f
cwa iamp vss 20f
cwm vmid vss 30f
.ends
