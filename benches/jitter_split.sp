oscillator frequency against each starving gate alone
* the jitter budget writes the band bits, vctrl, the gate sources and the run length into the
* run folder
.include jitter_split_setup.spice
vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco

* vco_out loads as in the loop: the output buffer with its gate open into the clock tree
* root, and the prescaler dividing by 4. The counter is left out, since its operating point
* would not converge at ff_cold, and 8 fF stands for its eight clock gates.
xtie_en clk_en vdd 0 sg13g2_tiehi
xout vco_out clk_en clk_out vdd 0 outbuf
cclock_root clk_out 0 200f
xtie_mc mc vdd 0 sg13g2_tielo
xpre vco_out mc pre_out vdd 0 prescaler
cpre_load pre_out 0 8f

* the pump's reference diode on icp_ref, the pump idle as between pulses in lock
xcp 0 vdd 0 vdd icp_ref iamp vdd 0 vmid vctrl vdd 0 cp

* The gate sources vhn and vhp hold xvco.nsum and xvco.pst, which overrides both diodes.
* Each gate is stepped away from its operating value in turn while the other stays.
.ic v(xvco.r1)=0

.options method=trap
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata jitter_split.txt v(xvco.r2) v(xvco.nsum) v(xvco.pst)
.endc
.end
