oscillator impulse sensitivity: charge kicks into the first ring node
* the jitter budget writes the band bits, vctrl, the kick source and the run length into the
* run folder
.include jitter_ring_setup.spice
vsup vdd 0 {vdd}
xbias iunit iamp vmid vdd 0 bias
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco

* output buffer and prescaler inputs
xload1 nl1 vco_out vdd 0 sg13g2_inv_4
xload2 nl2 vco_out vdd 0 sg13g2_inv_1
cl1 nl1 0 20f
cl2 nl2 0 5f

* pump diode stand-in, 0.5 v below vdd
vicp icp_ref 0 {vdd-0.5}

* start the ring from its balanced operating point
.ic v(xvco.r1)=0

.options method=trap
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata jitter_ring.txt v(vco_out) v(xvco.r1) v(xvco.r2) v(xvco.r3) v(xvco.nsum) v(xvco.pst)
.endc
.end
