oscillator frequency against each starving gate alone
* the jitter budget writes the band bits, vctrl, the gate sources and the run length into the
* run folder
.include jitter_split_setup.spice
vsup vdd 0 {vdd}
xbias iunit iamp vmid vdd 0 bias
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco
xload1 nl1 vco_out vdd 0 sg13g2_inv_4
xload2 nl2 vco_out vdd 0 sg13g2_inv_1
cl1 nl1 0 20f
cl2 nl2 0 5f
vicp icp_ref 0 {vdd-0.5}

* The gate sources vhn and vhp hold xvco.nsum and xvco.pst, which overrides both diodes.
* Each gate is stepped away from its operating value in turn while the other stays.
.ic v(xvco.r1)=0

.options method=trap
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata jitter_split.txt v(vco_out) v(xvco.nsum) v(xvco.pst)
.endc
.end
