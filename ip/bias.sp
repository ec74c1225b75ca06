.subckt bias iunit iamp vmid vrf vdd vss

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

* vmid reference: a current-mode bandgap core, vref = r2/r1 vbe + r2/r0 dvbe
* xqa and xqb are one and eight unit transistors, so dvbe is vt ln 8, 54 mv at 27 c. xbm,
* xbn and xbo share the gate bg, and the amplifier holds na at nb, so each branch carries
* vbe/r1 + dvbe/r0. r1/r0 cancels the vbe slope of about -1.3 mv/k against dvbe's
* +0.18 mv/k, and r2 sets vref near 0.55 v. every resistor is rppd, so the sheet and its
* temperature coefficient cancel in vref, and vdd enters only through the mirrors' drains.
xbm na bg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=4.56p ps=41.36u pd=34.44u  $ w/l 4: 0.2 v of overdrive leaves 0.37 v of vsd at 1.14 v and -40 c; 256 um2 of gate
* against flicker. Their drain noise, white at the loop's bandwidth, is the core's largest and is
* what the vref filter below takes out
xbn nb bg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=4.56p ps=41.36u pd=34.44u
xbo vref bg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=4.56p ps=41.36u pd=34.44u  $ xbo to xbo8: the output branch is eight branch units into r2/8, so that vref can charge
* the filter's 12 pf within the bypass
xbo2 vref bg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=4.56p ps=41.36u pd=34.44u
xbo3 vref bg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=4.56p ps=41.36u pd=34.44u
xbo4 vref bg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=4.56p ps=41.36u pd=34.44u
xbo5 vref bg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=4.56p ps=41.36u pd=34.44u
xbo6 vref bg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=4.56p ps=41.36u pd=34.44u
xbo7 vref bg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=4.56p ps=41.36u pd=34.44u
xbo8 vref bg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=5.44p ad=4.56p ps=41.36u pd=34.44u
xqa na na vss vss npn13G2 selft=0  $ 2 uA at 27 c. 1.4 uw warms a device by well under 0.1 k, so the model's self-heating
* node is left out: with it the transient stopped on a time step of 1e-19 s at start-up
xqb1 nq nq vss vss npn13G2 selft=0  $ xqb1 to xqb8: eight units, 2 uA in all
xqb2 nq nq vss vss npn13G2 selft=0
xqb3 nq nq vss vss npn13G2 selft=0
xqb4 nq nq vss vss npn13G2 selft=0
xqb5 nq nq vss vss npn13G2 selft=0
xqb6 nq nq vss vss npn13G2 selft=0
xqb7 nq nq vss vss npn13G2 selft=0
xqb8 nq nq vss vss npn13G2 selft=0
xr0 nb nq vss rppd w=0.5u l=53u  $ r0, 27 kohm: dvbe/r0 is 2 uA
xr1a na r1a1 vss rppd w=0.5u l=85u  $ r1a and r1b, 173 kohm each in four segments
xr1a2 r1a1 r1a2 vss rppd w=0.5u l=85u
xr1a3 r1a2 r1a3 vss rppd w=0.5u l=85u
xr1a4 r1a3 vss vss rppd w=0.5u l=85u
xr1b nb r1b1 vss rppd w=0.5u l=85u
xr1b2 r1b1 r1b2 vss rppd w=0.5u l=85u
xr1b3 r1b2 r1b3 vss rppd w=0.5u l=85u
xr1b4 r1b3 vss vss rppd w=0.5u l=74.8u  $ r1b 3 % below r1a: with the diodes off, na = i r1a stands above nb and the
* amplifier raises the current, so the core has no second operating point. With r1b = r1a the
* transient's operating point at ss, 1.2 v, -40 c settled with na at 0.41 v and vmid at 0.23 v
xr2a vref r2a vss rppd w=0.5u l=88u  $ r2, 90 kohm in two segments, eight copies in parallel
xr2a2 r2a vss vss rppd w=0.5u l=88u
xr2b vref r2b vss rppd w=0.5u l=88u
xr2b2 r2b vss vss rppd w=0.5u l=88u
xr2c vref r2c vss rppd w=0.5u l=88u
xr2c2 r2c vss vss rppd w=0.5u l=88u
xr2d vref r2d vss rppd w=0.5u l=88u
xr2d2 r2d vss vss rppd w=0.5u l=88u
xr2e vref r2e vss rppd w=0.5u l=88u
xr2e2 r2e vss vss rppd w=0.5u l=88u
xr2f vref r2f vss rppd w=0.5u l=88u
xr2f2 r2f vss vss rppd w=0.5u l=88u
xr2g vref r2g vss rppd w=0.5u l=88u
xr2g2 r2g vss vss rppd w=0.5u l=88u
xr2h vref r2h vss rppd w=0.5u l=88u
xr2h2 r2h vss vss rppd w=0.5u l=88u

* bandgap amplifier: nmos pair with a pmos mirror load. At balance bg sits one load diode
* below vdd, the diode at the branch mirrors' current density, so bg follows vdd with no
* input error; a complementary pair, whose pmos half is referred to vss, moved vref by
* 89 mv/v. na and nb sit at vbe, 0.55 v at 125 c and 0.77 v at -40 c, which tracks the
* pair's own threshold and leaves 0.15 to 0.2 v for the tail. nb rises faster than na with
* the branch current, so nb is the input that raises bg
xga1 ogn nb gtn vss sg13_lv_nmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u  $ 16 um2 against the pair's flicker
xga2 bg na gtn vss sg13_lv_nmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
xga3 ogn ogn vdd vdd sg13_lv_pmos w=32u l=4u ng=4 as=5.44p ad=5.44p ps=38.72u pd=38.72u  $ xbm's w/l at about its current
xga4 bg ogn vdd vdd sg13_lv_pmos w=32u l=4u ng=4 as=5.44p ad=5.44p ps=38.72u pd=38.72u
xga5 gtn iamp vss vss sg13_lv_nmos w=4u l=1u ng=2 as=0.68p ad=1.36p ps=4.68u pd=9.36u  $ about 20 ua, so that bg slews onto the ten branch gates
xcbg bg vdd cap_cmim w=10u l=10u  $ with the branch gates, the dominant pole of the core's loop at bg

* bandgap start-up: while na is below a threshold, sy is high and xs6 pulls bg down, which
* turns the branches on; na at vbe, 0.55 to 0.77 v, holds xs5 on and xs6 off
xs4 sy vss vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak pull-up, under 1 uA
xs5 sy na vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs6 bg sy vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ at 0.3u/5u it took over 1 us to pull the ten branch
* gates down. At 1u/0.5u with three branch gates it and the core took turns in a relaxation oscillation
* while a supply ramp passed 0.7 v

* vref noise filter: the core's white noise, about 220 nv/rthz at vmid, is ten times that of
* a resistive divider of vdd, so vref reaches the buffer through 163 kohm onto 12 pf, a pole
* near 80 khz, well under the loop's 1.6 to 2.8 mhz, and 0.2 pc moves vrf by 15 to 18 mv. The
* capacitor goes to vss, because one to vdd would pass supply ripple to vrf. It is mim: 1800 um2
* of nmos gate in its place broke the dc sweeps of the loop's benches, whose operating points
* then wandered by up to 0.3 v at vref
xrv1 vref rv1 vss rppd w=0.5u l=80u
xrv2 rv1 rv2 vss rppd w=0.5u l=80u
xrv3 rv2 rv3 vss rppd w=0.5u l=80u
xrv4 rv3 vrf vss rppd w=0.5u l=80u
xcf1 vrf vss cap_cmim w=45u l=45u
xcf2 vrf vss cap_cmim w=45u l=45u
xcf3 vrf vss cap_cmim w=45u l=45u
xcf4 vrf vss cap_cmim w=45u l=45u

* filter bypass: a t-switch of two nmos, closed until the bias is ready. While it is open, xtc
* holds the middle node vt at vdd, so xtn2 sees its gate 0.55 v below both ends and neither leaks
* into vrf nor turns on when a strike drives vref past a rail. With vt held at vss and
* transmission gates, the inner half's leakage at 125 c took 2.4 mv off vrf through 163 kohm
xtn1 vref pon vt vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtn2 vt pon vrf vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtc vt pon vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ready detector: the core is up when sy is low, and the supply is high enough when bg has risen
* above an nmos threshold (xv2 beats xv1, svn low), which puts xbm in saturation from about
* 0.8 v of supply. Then xt1, a 1/128 copy of a branch current, charges xct and opens the
* bypass 4 to 6 us later; either condition failing discharges xct and closes it. xt4 latches
* tr once pon starts to fall, so that the switch opens at once and not while vt is pulled both
* ways. A closed bypass leaves the operating point as it is, so every fault of this detector is
* harmless
xv1 svn pb vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv2 svn bg vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt1 tr bg vdd vdd sg13_lv_pmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2 tr sy vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt3 tr svn vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt4 tr pon vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xct vss tr vss vss sg13_lv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xi1 pon tr vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2 pon tr vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vmid buffer, complementary input pair for 1.14 v
xa1 oan vmid tn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa2 ug vrf tn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa3 oan oan vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4 ug oan vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa5 tn iamp vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1 obn vmid tp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb2 ug vrf tp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb3 obn obn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb4 ug obn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb5 tp pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* unit current
* the buffer output ug drives xu, whose drain is vmid, so xu carries vmid/r_u and
* its gate, filtered, serves as iunit. r_u is three segments of the oscillator's r_d, each 3 %
* shorter than r_d's 13.3 um, which sets the band step against the v-to-i converter's range
xu vmid ug vdd vdd sg13_lv_pmos w=40u l=5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ about 55 uA at tt; w/l 8 doubles the overdrive of 16u/1u, which halves the white noise against the current, and 200 um2 of gate cut the flicker
xru1 vmid ru1 vss rppd w=1u l=12.9u
xru2 ru1 ru2 vss rppd w=1u l=12.9u
xru3 ru2 vss vss rppd w=1u l=12.9u

* iunit filter
* 16.4 kohm into the oscillator's 2220 um2 of mirror gate, a pole near 0.3 mhz, well under
* the loop's 1.6 to 2.8 mhz. its own noise sets the value: a larger r adds more than
* it filters, and bias start bounds the time constant.
xrf ug iunit vss rppd w=0.5u l=31.47u

* wire estimate
cwu iunit vss 20f
cwa iamp vss 20f
cwm vmid vss 30f
cwr vref vss 10f
cwg bg vss 10f
cwn na vss 5f
cwb nb vss 5f
cwq nq vss 5f
cws sy vss 2f
.ends
