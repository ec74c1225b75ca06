ring supply regulator: start from a supply ramp, and load steps of the ring's band changes
* benches/ringreg.py writes ringreg_load.spice with the step's loads
.include ringreg_load.spice
* supply from 0 to vdd in 1 us, as the bias bench's slowest common ramp
vsup vdd 0 pwl(0 0 1u {vdd})
xbias iunit iamp vmid vrf vdd 0 bias
xreg vrf iamp vring vdd 0 ringreg

* the ring's load: a band change from band 0 at 0.30 v to band 7 at 0.80 v and back, in 1 ns
iload vring 0 pwl(0 {step_low} 8u {step_low} 8.001u {step_high} 10u {step_high} 10.001u {step_low})
rload vring 0 {load_ohm}
cload vring 0 {load_f}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 12u 0 5n
wrdata ringreg_step.txt v(vdd) v(vring)
.endc
.end
