bias start-up from supply ramps of 10 ns, 1, 5, 10, 20 and 100 us

* one bias for each supply shape, side by side in one run
vstep vdd_step 0 pwl(0 0 10n {vdd})
vramp1 vdd_ramp1 0 pwl(0 0 1u {vdd})
vramp5 vdd_ramp5 0 pwl(0 0 5u {vdd})
vramp10 vdd_ramp10 0 pwl(0 0 10u {vdd})
vramp20 vdd_ramp20 0 pwl(0 0 20u {vdd})
vramp vdd_ramp 0 pwl(0 0 100u {vdd})
xbias_step iunit_step iamp_step vmid_step vrf_step vdd_step 0 bias
xbias_ramp1 iunit_ramp1 iamp_ramp1 vmid_ramp1 vrf_ramp1 vdd_ramp1 0 bias
xbias_ramp5 iunit_ramp5 iamp_ramp5 vmid_ramp5 vrf_ramp5 vdd_ramp5 0 bias
xbias_ramp10 iunit_ramp10 iamp_ramp10 vmid_ramp10 vrf_ramp10 vdd_ramp10 0 bias
xbias_ramp20 iunit_ramp20 iamp_ramp20 vmid_ramp20 vrf_ramp20 vdd_ramp20 0 bias
xbias_ramp iunit_ramp iamp_ramp vmid_ramp vrf_ramp vdd_ramp 0 bias

* iamp consumers (vco amplifier tails, pump)
xa1_step da_step iamp_step 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamp_step vdd_step da_step 0
xa2_step vdd_step iamp_step 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3_step vdd_step iamp_step 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4_step vdd_step iamp_step 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1_ramp1 da_ramp1 iamp_ramp1 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamp_ramp1 vdd_ramp1 da_ramp1 0
xa2_ramp1 vdd_ramp1 iamp_ramp1 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3_ramp1 vdd_ramp1 iamp_ramp1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4_ramp1 vdd_ramp1 iamp_ramp1 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1_ramp5 da_ramp5 iamp_ramp5 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamp_ramp5 vdd_ramp5 da_ramp5 0
xa2_ramp5 vdd_ramp5 iamp_ramp5 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3_ramp5 vdd_ramp5 iamp_ramp5 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4_ramp5 vdd_ramp5 iamp_ramp5 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1_ramp10 da_ramp10 iamp_ramp10 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamp_ramp10 vdd_ramp10 da_ramp10 0
xa2_ramp10 vdd_ramp10 iamp_ramp10 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3_ramp10 vdd_ramp10 iamp_ramp10 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4_ramp10 vdd_ramp10 iamp_ramp10 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1_ramp20 da_ramp20 iamp_ramp20 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamp_ramp20 vdd_ramp20 da_ramp20 0
xa2_ramp20 vdd_ramp20 iamp_ramp20 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3_ramp20 vdd_ramp20 iamp_ramp20 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4_ramp20 vdd_ramp20 iamp_ramp20 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1_ramp da_ramp iamp_ramp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamp_ramp vdd_ramp da_ramp 0
xa2_ramp vdd_ramp iamp_ramp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3_ramp vdd_ramp iamp_ramp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4_ramp vdd_ramp iamp_ramp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* iunit consumers (band mirrors into the summing diode)
xu1_step du_step iunit_step vdd_step vdd_step sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
vunit_step du_step dsum_step 0
xu2_step dsum_step iunit_step vdd_step vdd_step sg13_lv_pmos w=404u l=5u ng=80 as=78.28p ad=76.76p ps=445.1u pd=434.4u
xsum_step dsum_step dsum_step 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xu1_ramp1 du_ramp1 iunit_ramp1 vdd_ramp1 vdd_ramp1 sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
vunit_ramp1 du_ramp1 dsum_ramp1 0
xu2_ramp1 dsum_ramp1 iunit_ramp1 vdd_ramp1 vdd_ramp1 sg13_lv_pmos w=404u l=5u ng=80 as=78.28p ad=76.76p ps=445.1u pd=434.4u
xsum_ramp1 dsum_ramp1 dsum_ramp1 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xu1_ramp5 du_ramp5 iunit_ramp5 vdd_ramp5 vdd_ramp5 sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
vunit_ramp5 du_ramp5 dsum_ramp5 0
xu2_ramp5 dsum_ramp5 iunit_ramp5 vdd_ramp5 vdd_ramp5 sg13_lv_pmos w=404u l=5u ng=80 as=78.28p ad=76.76p ps=445.1u pd=434.4u
xsum_ramp5 dsum_ramp5 dsum_ramp5 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xu1_ramp10 du_ramp10 iunit_ramp10 vdd_ramp10 vdd_ramp10 sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
vunit_ramp10 du_ramp10 dsum_ramp10 0
xu2_ramp10 dsum_ramp10 iunit_ramp10 vdd_ramp10 vdd_ramp10 sg13_lv_pmos w=404u l=5u ng=80 as=78.28p ad=76.76p ps=445.1u pd=434.4u
xsum_ramp10 dsum_ramp10 dsum_ramp10 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xu1_ramp20 du_ramp20 iunit_ramp20 vdd_ramp20 vdd_ramp20 sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
vunit_ramp20 du_ramp20 dsum_ramp20 0
xu2_ramp20 dsum_ramp20 iunit_ramp20 vdd_ramp20 vdd_ramp20 sg13_lv_pmos w=404u l=5u ng=80 as=78.28p ad=76.76p ps=445.1u pd=434.4u
xsum_ramp20 dsum_ramp20 dsum_ramp20 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xu1_ramp du_ramp iunit_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
vunit_ramp du_ramp dsum_ramp 0
xu2_ramp dsum_ramp iunit_ramp vdd_ramp vdd_ramp sg13_lv_pmos w=404u l=5u ng=80 as=78.28p ad=76.76p ps=445.1u pd=434.4u
xsum_ramp dsum_ramp dsum_ramp 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

.options method=trap
.control
set num_threads=1
tran 5n 104u 0 50n
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt v(vdd_step) i(vamp_step) i(vunit_step) v(vmid_step) v(vdd_ramp1) i(vamp_ramp1) i(vunit_ramp1) v(vmid_ramp1) v(vdd_ramp5) i(vamp_ramp5) i(vunit_ramp5) v(vmid_ramp5) v(vdd_ramp10) i(vamp_ramp10) i(vunit_ramp10) v(vmid_ramp10) v(vdd_ramp20) i(vamp_ramp20) i(vunit_ramp20) v(vmid_ramp20) v(vdd_ramp) i(vamp_ramp) i(vunit_ramp) v(vmid_ramp)
.endc
.end
