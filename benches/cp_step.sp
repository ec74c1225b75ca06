charge pump steps into the loop filter
.options method=trap

vsup vdd 0 {vdd}
xbias iunit iamp vmid vdd 0 bias

* oscillator in band 3, the pump reference and its vctrl load
xhi0 band0 vdd 0 sg13g2_tiehi
xhi1 band1 vdd 0 sg13g2_tiehi
xlo2 band2 vdd 0 sg13g2_tielo
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco
xload1 nl1 vco_out vdd 0 sg13g2_inv_4
xload2 nl2 vco_out vdd 0 sg13g2_inv_1
cl1 nl1 0 20f
cl2 nl2 0 5f

* 2 ns up pulses at 50 MHz, matching dn pulses from 110 ns
vup upin 0 pulse(0 {vdd} 10n 50p 50p 2n 20n)
vdn dnin 0 pulse(0 {vdd} 110n 50p 50p 2n 20n)
ven enin 0 {vdd}
vpr prin 0 0
xbup up upin vdd 0 sg13g2_buf_1
xiup upb upin vdd 0 sg13g2_inv_1
xbdn dn dnin vdd 0 sg13g2_buf_1
xidn dnb dnin vdd 0 sg13g2_inv_1
xben cp_en enin vdd 0 sg13g2_buf_1
xbpr preset prin vdd 0 sg13g2_buf_1

xcp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd 0 cp
xlpf vctrl 0 lpf

.ic v(vctrl)=0.5 v(xlpf.mid)=0.5

.control
set num_threads=1
tran 10p 200n 0 20p
let vc_a = -1
let vc_d = -1
let idle_max = -1

* charge of one period from the filter's capacitors, c1 = 32.02 pF and c2 = 2.00 pF
meas tran vc_a find v(vctrl) at=49n > /dev/null
meas tran vm_a find v(xlpf.mid) at=49n > /dev/null
meas tran vc_b find v(vctrl) at=69n > /dev/null
meas tran vm_b find v(xlpf.mid) at=69n > /dev/null
meas tran vc_c find v(vctrl) at=149n > /dev/null
meas tran vm_c find v(xlpf.mid) at=149n > /dev/null
meas tran vc_d find v(vctrl) at=169n > /dev/null
meas tran vm_d find v(xlpf.mid) at=169n > /dev/null
let q_up = 32.02p * (vm_b - vm_a) + 2.00p * (vc_b - vc_a)
let q_both = 32.02p * (vm_d - vm_c) + 2.00p * (vc_d - vc_c)

* idle node against vctrl
let idle_error = v(xcp.idle) - v(vctrl)
meas tran idle_max max idle_error from=10n to=200n > /dev/null
meas tran idle_min min idle_error from=10n to=200n > /dev/null
if (vc_a < 0) | (vc_d < 0) | (idle_max < -0.99)
  echo step_error a measure failed
  quit 1
end
echo step_charge_up_c $&q_up
echo step_charge_both_c $&q_both
echo step_idle_error_v $&idle_min $&idle_max
.endc
.end
