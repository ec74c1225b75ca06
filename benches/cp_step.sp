charge pump steps into the loop filter
.options method=trap
.param band=0 upon=0 dnon=0 vstart=0.55 upstep=1 dnstep=0 rforce=1m

vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias

* oscillator on vctrl, the pump reference and its vctrl load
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

* static levels for the sweep, then one 2 ns pulse at 10 ns and 0.5 ns on both sides at 30 ns
vup upin 0 pwl(0 {upon*vdd} 10n {upon*vdd} 10.05n {upstep*vdd} 12n {upstep*vdd} 12.05n 0
+ 30n 0 30.05n {vdd} 30.5n {vdd} 30.55n 0)
vdn dnin 0 pwl(0 {dnon*vdd} 10n {dnon*vdd} 10.05n {dnstep*vdd} 12n {dnstep*vdd} 12.05n 0
+ 30n 0 30.05n {vdd} 30.5n {vdd} 30.55n 0)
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

* vctrl held for the sweep, released for the steps
vforce force 0 0.55
rforce vctrl force {rforce}

.ic v(vctrl)={vstart} v(xlpf.mid)={vstart}

.control
set num_threads=1
set rest = 0
set steered = 0
set pulse = 0

* the lowest and the highest band bound the pump current
foreach b 0 7
  alterparam band = $b

  * idle against vctrl with both currents in idle, then with one of them steered out
  alterparam rforce = 1m
  foreach side 0 1 2
    alterparam upon = 0
    alterparam dnon = 0
    if $side = 1
      alterparam upon = 1
    end
    if $side = 2
      alterparam dnon = 1
    end
    reset
    dc vforce 0.3 0.8 0.05
    let error_v = abs(v(xcp.idle) - v(vctrl)) * 1000
    let error = -1
    meas dc error max error_v > /dev/null
    if error < 0
      echo step_error the sweep failed in band $b, side $side
      quit 1
    end
    echo idle_sweep $b $side $&error
    if $side = 0
      let worst = $rest
      if error > worst
        set rest = "$&error"
      end
    else
      let worst = $steered
      if error > worst
        set steered = "$&error"
      end
    end
  end

  * steps from both ends of the window inward, and both ways from its centre
  alterparam rforce = 1e12
  alterparam upon = 0
  alterparam dnon = 0
  foreach case 1 2 3 4
    if $case = 1
      alterparam vstart = 0.30
      alterparam upstep = 1
      alterparam dnstep = 0
    end
    if $case = 2
      alterparam vstart = 0.55
    end
    if $case = 3
      alterparam upstep = 0
      alterparam dnstep = 1
    end
    if $case = 4
      alterparam vstart = 0.80
    end
    reset
    tran 10p 45n 0 20p
    let error = abs(v(xcp.idle) - v(vctrl)) * 1000
    let rest_a = -1
    let rest_b = -1
    let rest_c = -1
    let pulse_a = -1
    let pulse_b = -1
    meas tran rest_a max error from=5n to=10n > /dev/null
    meas tran pulse_a max error from=10n to=22n > /dev/null
    meas tran rest_b max error from=22n to=30n > /dev/null
    meas tran pulse_b max error from=30n to=38n > /dev/null
    meas tran rest_c max error from=38n to=45n > /dev/null
    if (rest_a < 0) | (rest_b < 0) | (rest_c < 0) | (pulse_a < 0) | (pulse_b < 0)
      echo step_error a measure failed in band $b, case $case
      quit 1
    end
    let at_rest = rest_a
    if rest_b > at_rest
      let at_rest = rest_b
    end
    if rest_c > at_rest
      let at_rest = rest_c
    end
    let in_pulse = pulse_a
    if pulse_b > in_pulse
      let in_pulse = pulse_b
    end
    echo idle_step $b $case $&at_rest $&in_pulse
    let worst = $rest
    if at_rest > worst
      set rest = "$&at_rest"
    end
    let worst = $pulse
    if in_pulse > worst
      set pulse = "$&in_pulse"
    end
  end
end
echo idle_error_mv rest $rest steered $steered pulse $pulse
.endc
.end
