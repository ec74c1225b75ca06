.subckt vco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd vss

* sign chain: an up pulse raises vctrl, vctrl raises i_t through the v-to-i
* converter, and i_t raises the ring frequency

* amplifier bias
xab pab iamp vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xap pab pab vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* v-to-i amplifier, nmos pair
xa1 oan nrd tn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa2 gp vctrl tn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa3 oan oan vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4 gp oan vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa5 tn iamp vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* v-to-i amplifier, pmos pair for the bottom of the window
xb1 obn nrd tp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb2 gp vctrl tp vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xb3 obn obn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb4 gp obn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb5 tp pab vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* v-to-i converter, nrd regulated to vctrl
xpd nrd gp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  $ wide for 0.34 v of vsd at 1.14 v and vctrl 0.80 v
xpc nsum gp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xrd nrd vss vss rppd w=1u l=13.3u

* base and band currents
* each unit is xu of the bias 1 % wider. at 5 um they copy xu about 0.7 % lower than the
* 1 um mirrors did, and the trim keeps the bands where the drift margin was set.
xpb nsum iunit vdd vdd sg13_lv_pmos w=80.8u l=5u ng=16 as=16.87p ad=15.35p ps=97.58u pd=86.88u  $ two units, keeps the ring running at vctrl 0 v
xpu0 bd0 iunit vdd vdd sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
xpu1 bd1 iunit vdd vdd sg13_lv_pmos w=80.8u l=5u ng=16 as=16.87p ad=15.35p ps=97.58u pd=86.88u
xpu2 bd2 iunit vdd vdd sg13_lv_pmos w=161.6u l=5u ng=32 as=32.22p ad=30.7p ps=184.46u pd=173.76u

* band switches
* pmos, driven to vss when on. an nmos switch with its gate at vdd and its
* source at nsum passes only a fifth to a half of the band current at ss,
* 1.14 v and -40 c
xsw0 nsum bn0 bd0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsw1 nsum bn1 bd1 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xsw2 nsum bn2 bd2 vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* dump switches
* An unused band's current goes to vss, so its mirror stays saturated with its drain near
* nsum. Switched off instead, the mirrors' channel charge moved iunit by 30 mV through the
* filter and the frequency was still 1.8 % off 160 ns after a band change.
xdp0 vss band0 bd0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdp1 vss band1 bd1 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xdp2 vss band2 bd2 vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* switch drive
xip0 bn0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin0 bn0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip1 bn1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin1 bn1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip2 bn2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 bn2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail current and starving bias
xnd nsum nsum vss vss sg13_lv_nmos w=64u l=0.26u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  $ carries i_t
xnp pst nsum vss vss sg13_lv_nmos w=64u l=0.26u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  $ i_t, as xnd, for a quarter of the relative noise of an i_t/4 branch
xpp pst pst vdd vdd sg13_lv_pmos w=128u l=0.26u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u  $ i_t

* pump reference, i_t/8
* xrg runs at xnd's current density and drives the cascode xcc until ncp sits at
* the diode's own voltage. Without it the copy's drain would follow the pump's
* pmos diode, and the short copy would run 6 to 39% high depending on the corner.
xcp ncp nsum vss vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ two of xnd's sixteen fingers
xcc icp_ref ncg ncp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ wide and short, 0.13 v below icp_ref is enough at 1.14 v
xrg ncg ncp vss vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half a finger at i_t/32
xrl ncg pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ i_t/32

* ring, starved at 3/8 of i_t on both sides
* every ring device is 1.5 times that of a ring at i_t/4, which keeps the
* frequency and lowers the ring's noise against its current by a third. twice
* was quieter still, but ran 6% slower at the same current and drifted 12% more
* with temperature, which the drift margin at ss_hot could not absorb.
* minimum length in the inverters because twice the minimum reaches only
* 1.6 ghz unstarved at ss_hot
xps1 sp1 pst vdd vdd sg13_lv_pmos w=48u l=0.26u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xps2 sp2 pst vdd vdd sg13_lv_pmos w=48u l=0.26u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xps3 sp3 pst vdd vdd sg13_lv_pmos w=48u l=0.26u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xns1 sn1 nsum vss vss sg13_lv_nmos w=24u l=0.26u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xns2 sn2 nsum vss vss sg13_lv_nmos w=24u l=0.26u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xns3 sn3 nsum vss vss sg13_lv_nmos w=24u l=0.26u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xpi1 r1 r3 sp1 vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xni1 r1 r3 sn1 vss sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xpi2 r2 r1 sp2 vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xni2 r2 r1 sn2 vss sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xpi3 r3 r2 sp3 vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xni3 r3 r2 sn3 vss sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u

* level restorer
xpo1 o1 r3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno1 o1 r3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpo2 vco_out o1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xno2 vco_out o1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
* 0.1 ff per um of route: minimum-width metal1 or metal2 over field takes about 0.085 ff/um
* with its fringe in the kit's extraction rules, and a neighbour at minimum space adds the
* rest. Lengths are those of a compact layout, each stage a column with its pmos above its
* nmos: a ring node runs the height of its stage's drains (15 and 7.5 um) and the hop to the
* next stage's gates, about 35 um, r3 also back across the ring to xpi1 and into the level
* restorer; a starving node runs along its device's drain strap to the inverter's source;
* nsum and pst join every mirror of the bias rows along the oscillator's width.
cwr1 r1 vss 4f
cwr2 r2 vss 4f
cwr3 r3 vss 5f
cwsp1 sp1 vss 2f
cwsp2 sp2 vss 2f
cwsp3 sp3 vss 2f
cwsn1 sn1 vss 1.5f
cwsn2 sn2 vss 1.5f
cwsn3 sn3 vss 1.5f
cwo1 o1 vss 1f
cwns nsum vss 10f
cwps pst vss 6f
cwgp gp vss 4f
cwnr nrd vss 2f
cwd0 bd0 vss 2f
cwd1 bd1 vss 2f
cwd2 bd2 vss 2f
cwo vco_out vss 10f
cwc icp_ref vss 10f
cwg ncg vss 5f
.ends
