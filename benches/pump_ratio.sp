pump current against the oscillator tail current
vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias

* the oscillator feeds the pump reference as in the loop
.param band=0
vb0 in0 0 {vdd*(band - 2*floor(band/2))}
vb1 in1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 in2 0 {vdd*floor(band/4)}
xbb0 band0 in0 vdd 0 sg13g2_buf_1
xbb1 band1 in1 vdd 0 sg13g2_buf_1
xbb2 band2 in2 vdd 0 sg13g2_buf_1
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco

* The tail current is read on a copy of the tail diode xnd of ip/vco.sp, its gate on nsum and
* its drain held at nsum by etail, so it carries exactly xnd's current. Its gate adds only
* capacitance to nsum. It is written as one device with ng=16, the sixteen 4 um fingers that
* ip/vco.sp writes apart, which changes its capacitance and not its DC current.
etail tail_hold 0 xvco.nsum 0 1
vtail tail_hold tail_drain 0
xtail tail_drain xvco.nsum 0 0 sg13_lv_nmos w=64u l=0.26u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* pump controls through kit cells
.param upon=1 dnon=0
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

* pump output and vctrl held by the sweep source
vout vctrl 0 0.55

* Newton gets 150 iterations a sweep point, not 50: with the oscillator drawn in 4.25 um
* fingers, cp_ratio's sweep at ff_cold fell back on gmin and source stepping at band 4 and
* stopped there; 500 met the same points at twice the CPU, and the default now lands on other
* operating points at ff_cold (doc/failures.rst, DC sweep stopped at ff_cold)
.options itl2=150
.control
set num_threads=1
set low = 100
set high = 0

* the pump copies an eighth of the tail current, so the share is 8 i_cp / i_t
foreach b 0 1 2 3 4 5 6 7
  alterparam band = $b

  alterparam upon = 1
  alterparam dnon = 0
  reset
  dc vout 0.3 0.8001 0.05
  let iup = i(vout)
  let tup = i(vtail)
  set upplot = $curplot

  alterparam upon = 0
  alterparam dnon = 1
  reset
  dc vout 0.3 0.8001 0.05
  let idn = -i(vout)
  let tdn = i(vtail)
  let iupv = {$upplot}.iup
  let tupv = {$upplot}.tup

  let k = 0
  while k < length(idn)
    let vc = v(vctrl)[k]
    let su = 8 * iupv[k] / tupv[k]
    let sd = 8 * idn[k] / tdn[k]
    let it = tupv[k]
    echo pump_ratio_point $b $&vc $&it $&su $&sd
    let w = $low
    if su < w
      set low = "$&su"
    end
    let w = $low
    if sd < w
      set low = "$&sd"
    end
    let w = $high
    if su > w
      set high = "$&su"
    end
    let w = $high
    if sd > w
      set high = "$&sd"
    end
    let k = k + 1
  end
end
echo tail_share = $low
echo tail_share = $high
.endc
.end
