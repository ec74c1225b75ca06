charge pump currents over the control window
.options method=trap
.param upon=1 dnon=0

vsup vdd 0 {vdd}
xbias iunit iamp vmid vdd 0 bias

* oscillator in band 3 at mid-window, the source of icp_ref
xhi0 band0 vdd 0 sg13g2_tiehi
xhi1 band1 vdd 0 sg13g2_tiehi
xlo2 band2 vdd 0 sg13g2_tielo
vvco vctrl_vco 0 0.55
xvco vctrl_vco band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco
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

.control
set num_threads=1

* up into vctrl
dc vout 0.3 0.8 0.025
let iup = i(vout)

* down out of vctrl
alterparam upon = 0
alterparam dnon = 1
reset
dc vout 0.3 0.8 0.025
let idn = -i(vout)
let iupv = dc1.iup

let worst = 0
let k = 0
while k < length(idn)
  let vc = v(vctrl)[k]
  let a = iupv[k]
  let b = idn[k]
  if (a < 5e-6) | (b < 5e-6)
    echo pump_error current below 5 uA at $&vc
    quit 1
  end
  let m = abs(a - b) / ((a + b) / 2) * 100
  if m > worst
    let worst = m
  end
  echo pump_point $&vc $&a $&b
  let k = k + 1
end
echo mismatch_pct = $&worst
.endc
.end
