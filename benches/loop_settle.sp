sibpll settling run: transistor bias, PFD, pump and filter around a behavioural oscillator and divider
* loop_stimulus.spice is written by benches/loop.py for each run: the pump enable, the starting
* vctrl and divider phase, the reference edges, and the two tables of the behavioural oscillator
* below (bphase and bicp), from the oscillator bench at this corner and the preset band

.include loop_stimulus.spice

vdut vdd_dut 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a kit buffer, as in the transistor loop
xref_buf ref ref_src vdd_bench 0 sg13g2_buf_2

* static controls through 1 kohm, the output resistance of a small logic driver
rcp_en cp_en cp_en_src 1k
rpreset preset preset_src 1k
vcp_en cp_en_src 0 {cp_on*vdd}
vpreset preset_src 0 0

* the blocks of ip/sibpll.sp that stay transistors
xbias iunit iamp vmid vdd_dut 0 bias
xpfd ref fdiv up upb dn dnb vdd_dut 0 pfd
xcp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd_dut 0 cp
xlpf vctrl 0 lpf

* Behavioural oscillator and divider, fitted at the corner. The phase node counts divided
* cycles: its 1 F capacitor integrates the current of bphase, f(vctrl)/N with f interpolated
* linearly on the preset band's row of the band table, as measure/bands.py does. The divided
* clock rises at each whole cycle, through a tanh edge of about 50 ps and a kit buffer like
* the counter's output stage.
cphase phase 0 1
bdiv fdiv_beh 0 v={vdd}*(0.5 + 0.5*tanh(150*sin(6.283185307*v(phase))))
xdiv_buf fdiv fdiv_beh vdd_bench 0 sg13g2_buf_1
cfdiv_load fdiv 0 5f

* bicp, the oscillator's pump reference copy, sinks from icp_ref the current it drew in the
* oscillator bench at the same vctrl

* the oscillator's v-to-i input on vctrl: 20 fF in an ac run at tt and 0.47 V
cvco_gate vctrl 0 20f

* The divider starts high, half a divided cycle before its first rise, and the pfd with both
* states cleared and the fdiv side disarmed, as in the transistor loop.
.ic v(vctrl)={vctrl0} v(phase)={phase0}
.ic v(xpfd.stu)={vdd} v(xpfd.std)={vdd} v(xpfd.armu)={vdd} v(xpfd.armd)=0
.options method=trap klu
.save v(ref) v(fdiv) v(vctrl) v(xlpf.mid)
.tran 5p {t_stop} 0 {t_max}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop_settle.txt v(ref) v(fdiv) v(vctrl) v(xlpf.mid)
.endc
.end
