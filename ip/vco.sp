.subckt vco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd vss

* sign chain: an up pulse raises vctrl, vctrl raises i_t through the v-to-i
* converter, and i_t raises the ring frequency

* written as drawn in layout/vco.tcl: each device in its drawn fingers (at most 5.05 um each,
* within the model's 0.15 to 10 um), with the diffusion areas and perimeters that the
* extraction gives each finger on its own side. The kit's model divides a device's outer gate
* fringe by its ng, so fingers shorter than 1 um (nmos) or 0.5 um (pmos), where that fringe is
* more than 3.4 % of the gate (tools/gate_fringe.py), are separate devices, _1, _2 and so on,
* as the extraction holds them; longer devices are one line with ng and the summed areas, as
* layout/merge_fingers.py merges them

* amplifier bias
xab pab iamp vss vss sg13_lv_nmos w=2u l=1u as=0.38p ad=0.68p ps=2.38u pd=4.68u
xap pab pab vdd vdd sg13_lv_pmos w=4u l=1u as=0.76p ad=1.36p ps=4.38u pd=8.68u

* v-to-i amplifier, nmos pair
xa1_1 oan nrd tn vss sg13_lv_nmos w=2u l=0.5u as=0.38p ad=0.68p ps=2.38u pd=4.68u
xa1_2 oan nrd tn vss sg13_lv_nmos w=2u l=0.5u as=0.38p ad=0.68p ps=2.38u pd=4.68u
xa2_1 gp vctrl tn vss sg13_lv_nmos w=2u l=0.5u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xa2_2 gp vctrl tn vss sg13_lv_nmos w=2u l=0.5u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xa3 oan oan vdd vdd sg13_lv_pmos w=4u l=1u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xa4 gp oan vdd vdd sg13_lv_pmos w=4u l=1u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xa5 tn iamp vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.06p ad=0.76p ps=7.06u pd=4.76u

* v-to-i amplifier, pmos pair for the bottom of the window
xb1 obn nrd tp vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xb2 gp vctrl tp vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xb3 obn obn vss vss sg13_lv_nmos w=2u l=1u as=0.38p ad=0.68p ps=2.38u pd=4.68u
xb4 gp obn vss vss sg13_lv_nmos w=2u l=1u as=0.38p ad=0.68p ps=2.38u pd=4.68u
xb5 tp pab vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.12p ad=1.52p ps=13.06u pd=8.76u

* v-to-i converter, nrd regulated to vctrl
xpd nrd gp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=9.12p ad=9.12p ps=52.56u pd=52.56u  $ wide for 0.34 v of vsd at 1.14 v and vctrl 0.80 v
xpc nsum gp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=9.12p ad=9.12p ps=52.56u pd=52.56u
xrd nrd vss vss rppd w=1u l=13.3u

* base and band currents
* each unit is xu of the bias 1 % wider. at 5 um they copy xu about 0.7 % lower than the
* 1 um mirrors did, and the trim keeps the bands where the drift margin was set.
xpb nsum iunit vdd vdd sg13_lv_pmos w=161.6u l=5u ng=32 as=30.704p ad=30.704p ps=173.76u pd=173.76u  $ four units, for band 7 to reach 1.0 ghz at ss, 1.14 v, -40 c
xpu0 bd0 iunit vdd vdd sg13_lv_pmos w=40.4u l=5u ng=8 as=7.676p ad=7.676p ps=43.44u pd=43.44u
xpu1 bd1 iunit vdd vdd sg13_lv_pmos w=80.8u l=5u ng=16 as=15.352p ad=15.352p ps=86.88u pd=86.88u
xpu2 bd2 iunit vdd vdd sg13_lv_pmos w=161.6u l=5u ng=32 as=30.704p ad=30.704p ps=173.76u pd=173.76u

* band switches
* pmos, driven to vss when on. an nmos switch with its gate at vdd and its
* source at nsum passes only a fifth to a half of the band current at ss,
* 1.14 v and -40 c
xsw0_1 nsum bn0 bd0 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xsw0_2 nsum bn0 bd0 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xsw1_1 nsum bn1 bd1 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xsw1_2 nsum bn1 bd1 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xsw1_3 nsum bn1 bd1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xsw1_4 nsum bn1 bd1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xsw2_1 nsum bn2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xsw2_2 nsum bn2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xsw2_3 nsum bn2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xsw2_4 nsum bn2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xsw2_5 nsum bn2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xsw2_6 nsum bn2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xsw2_7 nsum bn2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xsw2_8 nsum bn2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u

* dump switches
* An unused band's current goes to vss, so its mirror stays saturated with its drain near
* nsum. Switched off instead, the mirrors' channel charge moved iunit by 30 mV through the
* filter and the frequency was still 1.8 % off 160 ns after a band change.
xdp0_1 vss band0 bd0 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xdp0_2 vss band0 bd0 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xdp1_1 vss band1 bd1 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xdp1_2 vss band1 bd1 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xdp1_3 vss band1 bd1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xdp1_4 vss band1 bd1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xdp2_1 vss band2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xdp2_2 vss band2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xdp2_3 vss band2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xdp2_4 vss band2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xdp2_5 vss band2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xdp2_6 vss band2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xdp2_7 vss band2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xdp2_8 vss band2 bd2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u

* switch drive
xip0 bn0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin0 bn0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip1 bn1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin1 bn1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip2 bn2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 bn2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail current and starving bias
xnd_1 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u  $ carries i_t
xnd_2 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_3 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_4 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_5 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_6 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_7 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_8 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_9 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_10 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_11 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_12 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_13 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_14 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_15 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnd_16 nsum nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_1 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u  $ i_t, as xnd, for a quarter of the relative noise of an i_t/4 branch
xnp_2 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_3 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_4 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_5 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_6 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_7 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_8 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_9 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_10 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_11 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_12 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_13 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_14 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_15 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xnp_16 pst nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_1 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u  $ i_t
xpp_2 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_3 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_4 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_5 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_6 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_7 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_8 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_9 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_10 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_11 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_12 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_13 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_14 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_15 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_16 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_17 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_18 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_19 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_20 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_21 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_22 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_23 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_24 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_25 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_26 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_27 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_28 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_29 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_30 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_31 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xpp_32 pst pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u

* pump reference, i_t/8
* xrg runs at xnd's current density and drives the cascode xcc until ncp sits at
* the diode's own voltage. Without it the copy's drain would follow the pump's
* pmos diode, and the short copy would run 6 to 39% high depending on the corner.
xcp_1 ncp nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u  $ two of xnd's sixteen fingers
xcp_2 ncp nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xcc_1 icp_ref ncg ncp vss sg13_lv_nmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u  $ wide and short, 0.13 v below icp_ref is enough at 1.14 v
xcc_2 icp_ref ncg ncp vss sg13_lv_nmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xcc_3 icp_ref ncg ncp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xcc_4 icp_ref ncg ncp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xrg ncg ncp vss vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half a finger at i_t/32
xrl ncg pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ i_t/32

* ring, starved at 3/8 of i_t on both sides
* each inverter is four pmos and two nmos fingers of 4.25 um, 17 and 8.5 um. written as one
* 15 and one 7.5 um finger with single-finger junctions, the ring carried 2.25 and 1.1 um2
* more drain junction a node than the drawn 3.75 um fingers on shared strips; written as
* drawn it ran 11 % (band 7, 0.80 v) to 24 % (band 0, 0.30 v) faster at tt, every divide
* ratio locked a band lower at less current, and the ring's jitter rose from 9.3 to 19.3 ps
* at ff_cold. the 4.25 um fingers put the band table back within 1 % at band 7 and 2.4 % at
* band 0 at tt, on more gate area. minimum length in the inverters because twice the minimum
* reaches only 1.6 ghz unstarved at ss_hot
xps1_1 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps1_2 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps1_3 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps1_4 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps1_5 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps1_6 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps1_7 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps1_8 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps1_9 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps1_10 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps1_11 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xps1_12 sp1 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xps2_1 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps2_2 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps2_3 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps2_4 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps2_5 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps2_6 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps2_7 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps2_8 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps2_9 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps2_10 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps2_11 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xps2_12 sp2 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xps3_1 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps3_2 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps3_3 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps3_4 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps3_5 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps3_6 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps3_7 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps3_8 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps3_9 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps3_10 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xps3_11 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xps3_12 sp3 pst vdd vdd sg13_lv_pmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xns1_1 sn1 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns1_2 sn1 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns1_3 sn1 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns1_4 sn1 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns1_5 sn1 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xns1_6 sn1 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xns2_1 sn2 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns2_2 sn2 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns2_3 sn2 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns2_4 sn2 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns2_5 sn2 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xns2_6 sn2 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xns3_1 sn3 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns3_2 sn3 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns3_3 sn3 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns3_4 sn3 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xns3_5 sn3 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xns3_6 sn3 nsum vss vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xpi1_1 r1 r3 sp1 vdd sg13_lv_pmos w=4.25u l=0.13u as=0.8075p ad=0.8075p ps=4.63u pd=4.63u
xpi1_2 r1 r3 sp1 vdd sg13_lv_pmos w=4.25u l=0.13u as=0.8075p ad=0.8075p ps=4.63u pd=4.63u
xpi1_3 r1 r3 sp1 vdd sg13_lv_pmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xpi1_4 r1 r3 sp1 vdd sg13_lv_pmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xni1_1 r1 r3 sn1 vss sg13_lv_nmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xni1_2 r1 r3 sn1 vss sg13_lv_nmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xpi2_1 r2 r1 sp2 vdd sg13_lv_pmos w=4.25u l=0.13u as=0.8075p ad=0.8075p ps=4.63u pd=4.63u
xpi2_2 r2 r1 sp2 vdd sg13_lv_pmos w=4.25u l=0.13u as=0.8075p ad=0.8075p ps=4.63u pd=4.63u
xpi2_3 r2 r1 sp2 vdd sg13_lv_pmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xpi2_4 r2 r1 sp2 vdd sg13_lv_pmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xni2_1 r2 r1 sn2 vss sg13_lv_nmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xni2_2 r2 r1 sn2 vss sg13_lv_nmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xpi3_1 r3 r2 sp3 vdd sg13_lv_pmos w=4.25u l=0.13u as=0.8075p ad=0.8075p ps=4.63u pd=4.63u
xpi3_2 r3 r2 sp3 vdd sg13_lv_pmos w=4.25u l=0.13u as=0.8075p ad=0.8075p ps=4.63u pd=4.63u
xpi3_3 r3 r2 sp3 vdd sg13_lv_pmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xpi3_4 r3 r2 sp3 vdd sg13_lv_pmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xni3_1 r3 r2 sn3 vss sg13_lv_nmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u
xni3_2 r3 r2 sn3 vss sg13_lv_nmos w=4.25u l=0.13u as=1.445p ad=0.8075p ps=9.18u pd=4.63u

* level restorer
xpo1 o1 r3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno1 o1 r3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpo2_1 vco_out o1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u
xpo2_2 vco_out o1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u
xno2_1 vco_out o1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u
xno2_2 vco_out o1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u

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
