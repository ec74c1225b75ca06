charge pump alone, up against down over the control window
.options method=trap
.param upon=1 dnon=0

vsup vdd 0 {vdd}

* reference current, sunk from icp_ref by an nmos copy as the oscillator's tail copy does
iref vdd nref 65u
xnr nref nref 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xnc icp_ref nref 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* amplifier bias, the bias block's iamp diode at its own 10 uA
iamp vdd iamp 10u
xna iamp iamp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vmid through the buffer's output resistance; the bias block's bandgap core holds it at
* 0.546 to 0.555 v over the corners and the 1.14 to 1.26 v supply, so it does not follow vdd
vmid vmidsrc 0 0.55
rmid vmidsrc vmid 2k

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

xdut up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd 0 cp

* pump output held by the sweep source
vout vctrl 0 0.55

.control
set num_threads=1
set worst = 0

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
    echo cp_error current below 5 uA at $&vc
    quit 1
  end
  let m = abs(up_k - dn_k) / ((up_k + dn_k) / 2) * 100
  let w = $worst
  if m > w
    set worst = "$&m"
  end
  echo cp_point $&vc $&up_k $&dn_k
  let k = k + 1
end
echo mismatch_pct = $worst
.endc
.end
