bias start-up from a supply ramp
vsup vdd 0 pwl(0 0 1u {vdd})
xbias iunit iamp vmid vdd 0 bias

* iamp consumers (vco amplifier tails, pump)
xa1 da iamp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vamp vdd da 0
xa2 vdd iamp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3 vdd iamp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa4 vdd iamp 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* iunit consumers (band mirrors into the summing diode)
xu1 du iunit vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
vunit du dsum 0
xu2 dsum iunit vdd vdd sg13_lv_pmos w=128u l=1u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
xsum dsum dsum 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

.options method=trap
.control
set num_threads=1
tran 2n 5u 0 10n
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt i(vamp) i(vunit) v(vmid)
.endc
.end
