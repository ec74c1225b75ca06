oscillator bands 25 K either side of the calibration temperature
* the model bench writes the bands and temperatures into the run folder
.include vco_drift_bands.spice
vsup vdd 0 {vdd}
xbias iunit iamp vmid vdd 0 bias
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco

* band bits through kit buffers
vb0 in0 0 0
vb1 in1 0 0
vb2 in2 0 0
xbb0 band0 in0 vdd 0 sg13g2_buf_1
xbb1 band1 in1 vdd 0 sg13g2_buf_1
xbb2 band2 in2 vdd 0 sg13g2_buf_1

* output buffer and prescaler inputs
xload1 nl1 vco_out vdd 0 sg13g2_inv_4
xload2 nl2 vco_out vdd 0 sg13g2_inv_1
cl1 nl1 0 20f
cl2 nl2 0 5f

* pump diode stand-in, 0.5 v below vdd
vicp icp_ref 0 {vdd-0.5}

* vctrl at both ends of the window for 18 ns each; the shift is close to linear
* in vctrl, so two points carry it
vctrl vctrl 0 pwl(0 0.30 18n 0.30 19n 0.80)

* start the ring from its balanced operating point
.ic v(xvco.r1)=0

* option temp in the control block overrides the corner header's .temp, which
* is the calibration temperature
.options method=trap
.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
set failed = 0
set t = 0
while $t < 2
  let tt = $t
  let celsius = drift_low + (drift_high - drift_low)*tt
  set celsius = "$&celsius"
  option temp = $celsius
  set b = 0
  while $b < 8
    let bb = $b
    let used = floor(drift_bands/2^bb) - 2*floor(drift_bands/2^(bb + 1))
    if used > 0.5
      let x0 = (bb - 2*floor(bb/2))*$vsup
      let x1 = (floor(bb/2) - 2*floor(bb/4))*$vsup
      let x2 = floor(bb/4)*$vsup
      alter vb0 dc = $&x0
      alter vb1 dc = $&x1
      alter vb2 dc = $&x2
      tran 10p 36n 0 40p
      let vth = 0.5*$vsup
      set k = 0
      while $k < 2
        let kk = $k
        let vc = 0.30 + 0.50*kk
        let ts = 6n + 18n*kk
        let te = ts + 12n
        let ta = -1
        let tb = -1
        meas tran ta when v(vco_out)=$&vth rise=1 td=$&ts
        meas tran tb when v(vco_out)=$&vth rise=6 td=$&ts
        if ta > 0 & tb > ta & tb < te
          let f = 5/(tb - ta)
          echo "drift_point $celsius $b $&vc $&f"
        else
          echo "drift_error band $b vctrl $&vc at $celsius C does not oscillate"
          let nf = $failed + 1
          set failed = "$&nf"
        end
        let kk = kk + 1
        set k = "$&kk"
      end
      destroy all
    end
    let bb = $b + 1
    set b = "$&bb"
  end
  let tt = $t + 1
  set t = "$&tt"
end
if $failed > 0
  echo "drift_error $failed points without oscillation"
end
.endc
.end
