charge pump currents over the control window
.options method=trap
.param upon=1 dnon=0 band=0

vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias

* oscillator on the pump output, so icp_ref follows vctrl and the band
vb0 in0 0 {vdd*(band - 2*floor(band/2))}
vb1 in1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 in2 0 {vdd*floor(band/4)}
xbb0 band0 in0 vdd 0 sg13g2_buf_1
xbb1 band1 in1 vdd 0 sg13g2_buf_1
xbb2 band2 in2 vdd 0 sg13g2_buf_1
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco
xload1 nl1 vco_out vdd 0 sg13g2_inv_4
xload2 nl2 vco_out vdd 0 sg13g2_inv_1
cl1 nl1 0 20f
cl2 nl2 0 5f

* pump controls through kit cells
vup upin 0 {upon*vdd}
vdn dnin 0 {dnon*vdd}
ven enin 0 {vdd}
vpr prin 0 0
xbup up upin vdd 0 sg13g2_buf_1
xiup upb upin vdd 0 sg13g2_inv_1
xbdn dn dnin vdd 0 sg13g2_buf_1
xidn dnb dnin vdd 0 sg13g2_inv_1
xben cp_en enin vdd 0 sg13g2_buf_1
xbpr preset prin vdd 0 sg13g2_buf_1

xcp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd 0 cp

* pump output held by the sweep source
vout vctrl 0 0.55

* Newton gets 150 iterations a sweep point, not 50: with the oscillator drawn in 4.25 um
* fingers, cp_ratio's sweep at ff_cold fell back on gmin and source stepping at band 4 and
* stopped there; 500 met the same points at twice the CPU, and the default now lands on other
* operating points at ff_cold (doc/failures.rst, DC sweep stopped at ff_cold)
.options itl2=150
.control
set num_threads=1
set worst = 0

* the lowest and the highest band bound the pump current
foreach b 0 7
  alterparam band = $b

  * up into vctrl
  alterparam upon = 1
  alterparam dnon = 0
  reset
  dc vout 0.3 0.8 0.025
  let iup = i(vout)
  set upplot = $curplot

  * down out of vctrl
  alterparam upon = 0
  alterparam dnon = 1
  reset
  dc vout 0.3 0.8 0.025
  let idn = -i(vout)
  let iupv = {$upplot}.iup

  let k = 0
  while k < length(idn)
    let vc = v(vctrl)[k]
    let up_k = iupv[k]
    let dn_k = idn[k]
    if (up_k < 5e-6) | (dn_k < 5e-6)
      echo pump_error current below 5 uA in band $b at $&vc
      quit 1
    end
    let m = abs(up_k - dn_k) / ((up_k + dn_k) / 2) * 100
    let w = $worst
    if m > w
      set worst = "$&m"
    end
    echo pump_point $b $&vc $&up_k $&dn_k
    let k = k + 1
  end
end
echo mismatch_pct = $worst
.endc
.end
