vmid settling onto the filter through the preset switch
vsup vdd 0 {vdd}
vpre prein 0 pwl(0 0 100n 0 120n {vdd})
xbufp pre prein vdd 0 sg13g2_buf_1
xinvp preb pre vdd 0 sg13g2_inv_1

* lumped load, 34 pF through about 1 kohm
xbias1 iunit1 iamp1 vmid1 vrf1 vdd 0 bias
xsn1 sw1 pre vmid1 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsp1 sw1 preb vmid1 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrs1 sw1 cf1 0 rppd w=1u l=3.4u
xc1 cf1 0 cap_cmim w=150.6u l=150.6u

* filter load, c2 at vctrl and c1 behind about 9.1 kohm
xbias2 iunit2 iamp2 vmid2 vrf2 vdd 0 bias
xsn2 sw2 pre vmid2 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsp2 sw2 preb vmid2 vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrs2 sw2 vctrl 0 rppd w=1u l=3.4u
xc2 vctrl 0 cap_cmim w=36.5u l=36.5u
xr2 vctrl cz 0 rppd w=1u l=34.6u
xc3 cz 0 cap_cmim w=146u l=146u

* band mirror loads on iunit, eleven units as the oscillator's base and band mirrors
xu1 dsum1 iunit1 vdd vdd sg13_lv_pmos w=404u l=5u ng=80 as=78.28p ad=76.76p ps=445.1u pd=434.4u
xv1 dsum1 iunit1 vdd vdd sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
xs1 dsum1 dsum1 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xu2 dsum2 iunit2 vdd vdd sg13_lv_pmos w=404u l=5u ng=80 as=78.28p ad=76.76p ps=445.1u pd=434.4u
xv2 dsum2 iunit2 vdd vdd sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u
xs2 dsum2 dsum2 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

.ic v(cf1)=0 v(vctrl)=0 v(cz)=0
.options method=trap
.control
set num_threads=1
tran 1n 4u 0 4n
meas tran fin1 avg v(cf1) from=3.8u to=4u
meas tran fin2 avg v(vctrl) from=3.8u to=4u
meas tran finz avg v(cz) from=3.8u to=4u
meas tran vm avg v(vmid1) from=3.8u to=4u
let e1 = abs(v(cf1) - fin1)
let e2 = abs(v(vctrl) - fin2)
let e3 = abs(v(cz) - finz)
let n = length(time)
let k1 = n - 1
while k1 > 0
  if e1[k1] > 1m
    break
  end
  let k1 = k1 - 1
end
let k2 = n - 1
while k2 > 0
  if e2[k2] > 1m
    break
  end
  let k2 = k2 - 1
end
let k3 = n - 1
while k3 > 0
  if e3[k3] > 1m
    break
  end
  let k3 = k3 - 1
end
let t1 = time[k1] - 110n
let t2 = time[k2] - 110n
let t3 = time[k3] - 110n
echo "vmid_final $&vm"
echo "vmid_settle_lumped $&t1"
echo "vmid_settle_vctrl $&t2"
echo "vmid_settle_c1 $&t3"
if t1 > 2.3u
  echo "bias_error vmid does not settle to 1 mV on 34 pF"
end
.endc
.end
