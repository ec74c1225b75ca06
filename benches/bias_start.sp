bias start-up from a 10 ns supply step and from a 100 us supply ramp

* one bias for each supply shape, side by side in one run
vstep vdd_step 0 pwl(0 0 10n {vdd})
vramp vdd_ramp 0 pwl(0 0 100u {vdd})
xbias_step iunit_step iamp_step vmid_step vdd_step 0 bias
xbias_ramp iunit_ramp iamp_ramp vmid_ramp vdd_ramp 0 bias

* iamp consumers (vco amplifier tails, pump)
xa1_step da_step iamp_step 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamp_step vdd_step da_step 0
xa2_step vdd_step iamp_step 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3_step vdd_step iamp_step 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4_step vdd_step iamp_step 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1_ramp da_ramp iamp_ramp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamp_ramp vdd_ramp da_ramp 0
xa2_ramp vdd_ramp iamp_ramp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3_ramp vdd_ramp iamp_ramp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4_ramp vdd_ramp iamp_ramp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* iunit consumers (band mirrors into the summing diode)
xu1_step du_step iunit_step vdd_step vdd_step sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
vunit_step du_step dsum_step 0
xu2_step dsum_step iunit_step vdd_step vdd_step sg13_lv_pmos w=323.2u l=5u ng=64 as=62.92p ad=61.41p ps=358.22u pd=347.52u
xsum_step dsum_step dsum_step 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xu1_ramp du_ramp iunit_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
vunit_ramp du_ramp dsum_ramp 0
xu2_ramp dsum_ramp iunit_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=323.2u l=5u ng=64 as=62.92p ad=61.41p ps=358.22u pd=347.52u
xsum_ramp dsum_ramp dsum_ramp 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

.options method=trap
.control
set num_threads=1
tran 5n 104u 0 50n
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt v(vdd_step) i(vamp_step) i(vunit_step) v(vmid_step) v(vdd_ramp) i(vamp_ramp) i(vunit_ramp) v(vmid_ramp)
.endc
.end
