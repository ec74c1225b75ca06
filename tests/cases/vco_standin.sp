* behavioural stand-ins for the oscillator band table testbench
* the ring runs at (f_base + f_band*band + kv*(vctrl - 0.3))*(1 + f_tc*(temper - 27))
* * (1 + f_sc*(vdd - 1.2)), so every point has a known answer

.param f_base=0.7e9 f_band=0.1e9 kv=0.5e9 stop_band=-1 f_tc=0 f_sc=0 diode_drop=0.5

.subckt bias iunit iamp vmid vrf vdd vss
ru iunit vss 10k
ra iamp vss 10k
rm vmid vss 10k
rf vrf vss 10k
.ends

.subckt vco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd vss
bcode code vss v = (v(band0) > 0.5*v(vdd)) + 2*(v(band1) > 0.5*v(vdd)) + 4*(v(band2) > 0.5*v(vdd))
bfreq vss phase i = (time > 0) * (abs(v(code) - {stop_band}) > 0.5) * ({f_base} + {f_band}*v(code) + {kv}*(v(vctrl) - 0.3))
+ * (1 + {f_tc}*(temper - 27)) * (1 + {f_sc}*(v(vdd) - 1.2))
cphase phase vss 1
rphase phase vss 1e12

* tanh edges flatten near the rails, as a restored ring output does
br1 r1 vss v = 0.5*v(vdd)*(1 + tanh(8*sin(6.283185307*v(phase))))
bout vco_out vss v = v(r1)
bnrd nrd vss v = v(vctrl)
rcp icp_ref vss 10k
.ends

* loads of the ring and the pump's reference diode, diode_drop below vdd
.subckt outbuf vco_out clk_en clk_out vdd vss
rin vco_out vss 1e6
bout clk_out vss v = v(vco_out)*(v(clk_en) > 0.5*v(vdd))
.ends

.subckt prescaler clk mc pre_out vdd vss
rin clk vss 1e6
bout pre_out vss v = v(clk)*(v(mc) < 0.5*v(vdd))
.ends

.subckt cp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd vss
vdiode vdd icp_ref {diode_drop}
rvctrl vctrl vss 1e6
.ends

* the kit's pmos as the pump's reference mirror in the oscillator benches: source to drain
* 1 S per volt of source-gate voltage above diode_drop, so a diode sits diode_drop below vdd
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
bsd s d i = max(v(s) - v(g) - {diode_drop}, 0)
.ends

* the kit's nmos as a diode-connected bias device: drain to source 1 S per volt of gate-source
* voltage above diode_drop
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
bds d s i = max(v(g) - v(s) - {diode_drop}, 0)
.ends

* the kit's rppd as 10 kohm a segment
.subckt rppd 1 2 bn w=1u l=1u
r1 1 2 10k
.ends

.subckt sg13g2_buf_1 x a vdd vss
bx x vss v = v(a)
.ends

.subckt sg13g2_tiehi l_hi vdd vss
bh l_hi vss v = v(vdd)
.ends

.subckt sg13g2_tielo l_lo vdd vss
bl l_lo vss v = 0
.ends

.subckt sg13g2_inv_1 y a vdd vss
by y vss v = v(vdd) - v(a)
.ends

.subckt sg13g2_inv_4 y a vdd vss
by y vss v = v(vdd) - v(a)
.ends
