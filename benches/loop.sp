sibpll closed loop on transistors
* loop_stimulus.spice is written by benches/loop.py for each run: the band and swallow
* presets, pump on or off, the starting vctrl, the reference edges, any strike currents, and
* the list probes of further node voltages that wrdata writes

.include loop_stimulus.spice

vdut vdd_dut 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a kit buffer
xref_buf ref ref_src vdd_bench 0 sg13g2_buf_2

* static controls through 1 kohm, the output resistance of a small logic driver
rband0 band0 band0_src 1k
rband1 band1 band1_src 1k
rband2 band2 band2_src 1k
rswallow0 swallow0 swallow0_src 1k
rswallow1 swallow1 swallow1_src 1k
rswallow2 swallow2 swallow2_src 1k
rcp_en cp_en cp_en_src 1k
rpreset preset preset_src 1k
vband0 band0_src 0 {band0*vdd}
vband1 band1_src 0 {band1*vdd}
vband2 band2_src 0 {band2*vdd}
vswallow0 swallow0_src 0 {swallow0*vdd}
vswallow1 swallow1_src 0 {swallow1*vdd}
vswallow2 swallow2_src 0 {swallow2*vdd}
vcp_en cp_en_src 0 {cp_on*vdd}
vpreset preset_src 0 0

* divider reset released at 0.5 ns through 1 kohm, like the static controls, before the ring's
* first edge (1.1 ns at tt) and the prescaler's first (2.1 ns). Released at 2 ns, it raced the
* prescaler's first edge: with the oscillator written in its drawn fingers, the two start runs at
* tt, 10 mV apart in vctrl, saw pre_out rise at 2.10 and 2.12 ns, the counter took that edge in
* one run and not in the other, and their first divided edges fell 5.5 ns apart
rdiv_rst div_rst div_rst_src 1k
vdiv_rst div_rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* output gate open, as lock leaves it
xtie_clk_en clk_en vdd_bench 0 sg13g2_tiehi

xdut ref band0 band1 band2 swallow0 swallow1 swallow2 cp_en preset div_rst vctrl fdiv clk_en clk_out
+ vdd_dut 0 sibpll

* clock tree root and the control logic's fdiv input
cclock_root clk_out 0 200f
cfdiv_load fdiv 0 5f

* The pfd keeps its state on dynamic nodes, which the operating point leaves undecided.
* With fdiv held high by the divider reset it can settle with dn set and arm the reference
* side a cycle late, so both states start cleared and the fdiv side disarmed, as a reset
* leaves them while fdiv is high.
.ic v(vctrl)={vctrl0} v(xdut.xvco.r1)=0
.ic v(xdut.xpfd.stu)={vdd} v(xdut.xpfd.std)={vdd} v(xdut.xpfd.armu)={vdd} v(xdut.xpfd.armd)=0

* direct newton never finds the whole loop's operating point, and with klu the default dynamic
* gmin steps failed at ff_cold on a lock run whose vctrl0 differed by 10 uv from a run that
* passed. gmin stepping by factors of 2 reached it in every lock, step and start run at the three
* corners; it changes the path to the operating point, not the point
.options method=trap klu gminfactor=2
.save v(clk_out) v(ref) v(fdiv) v(vctrl) i(vdut)
.tran 5p {t_stop} 0 20p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk_out) v(ref) v(fdiv) v(vctrl) i(vdut) $probes
.endc
.end
