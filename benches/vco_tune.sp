oscillator band table
.include vco_tune_bands.spice
vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco

* band bits through kit buffers
vb0 in0 0 0
vb1 in1 0 0
vb2 in2 0 0
xbb0 band0 in0 vdd 0 sg13g2_buf_1
xbb1 band1 in1 vdd 0 sg13g2_buf_1
xbb2 band2 in2 vdd 0 sg13g2_buf_1

* loads of vco_out as in lock: the output buffer with its gate open into the clock tree
* root, and the prescaler dividing by 4
xtie_high tie_high vdd 0 sg13g2_tiehi
xtie_low tie_low vdd 0 sg13g2_tielo
xout vco_out tie_high clk_out vdd 0 outbuf
cclock_root clk_out 0 200f
xpre vco_out tie_low pre_out vdd 0 prescaler
cpre_out pre_out 0 10f $ the counter's eight clocked gates on pre_out, 4.6 um wide in all

* the pump's reference mirror as the load of the oscillator's copy output: the diode xpr of
* ip/cp.sp and the four gates it drives (xpc, xpu, xb5, xo2), their drains at vss. The idle
* pump takes no current from vmid, iamp or vctrl, so the rest of it changes nothing here, but
* it took about 30 % of the run's CPU. Against the whole idle pump, the band table of bands 3
* and 7 read within 0.005 % in frequency and 0.04 % in copy current at tt, ss_hot and ff_cold
* (study runs through the corner netlists, outside CI). vicp reads the copy current.
vicp icp_ref icp_diode 0
xpr icp_diode icp_diode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xpc 0 icp_diode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpu 0 icp_diode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xb5 0 icp_diode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xo2 0 icp_diode vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* vctrl staircase, 0.30 to 0.80 v in 50 mv steps of 11 ns, then vdd
* each point is read over the last 6 ns of its step, once the v-to-i converter
* has settled
vctrl vctrl 0 pwl(0 0.30 14n 0.30 15n 0.35 25n 0.35 26n 0.40 36n 0.40 37n 0.45 47n 0.45
+ 48n 0.50 58n 0.50 59n 0.55 69n 0.55 70n 0.60 80n 0.60 81n 0.65 91n 0.65 92n 0.70
+ 102n 0.70 103n 0.75 113n 0.75 114n 0.80 124n 0.80 125n {vdd})

* start the ring from its balanced operating point
.ic v(xvco.r1)=0

* option temp in the control block overrides the corner header's .temp, so that the model
* bench can run a band at another temperature through its corner's netlist. At ss, 1.14 v and
* -40 c with slow passives the operating point was found in some bands only, and 1 tohm from
* every node to ground lets gmin stepping find it in every band.
.options method=trap rshunt=1e12
.control
set num_threads=1
let celsius = tune_temp
set celsius = "$&celsius"
option temp = $celsius
op
let vs = v(vdd)
set vsup = "$&vs"
set failed = 0

* trap with a step limit h reads the ring low by about 4 (h/period)^2, so h
* follows the frequency. Each band runs at 50 steps a period of its expected
* top, taken as 15% above the top of the band below. The first band of a run
* takes first_step, since the bands may be split over two runs.
let h = first_step
set hmax = "$&h"
let bb = first_band
set b = "$&bb"
let bb = last_band + 1
set bend = "$&bb"
while $b < $bend
  let bb = $b
  let x0 = (bb - 2*floor(bb/2))*$vsup
  let x1 = (floor(bb/2) - 2*floor(bb/4))*$vsup
  let x2 = floor(bb/4)*$vsup
  alter vb0 dc = $&x0
  alter vb1 dc = $&x1
  alter vb2 dc = $&x2
  if $b = 7
    tran 10p 140n 0 $hmax
  else
    tran 10p 124n 0 $hmax
  end
  let vth = 0.5*$vsup
  let ftop = 0

  * every whole period in the window is averaged. When an edge straddles the
  * first two time points after td, ngspice places rise 1 by extrapolating
  * from the two points after it, up to 120 ps early, so rise 1 is never used
  * and the count starts one period ahead of the window.
  set k = 0
  while $k < 11
    let kk = $k
    let vc = 0.30 + 0.05*kk
    let ts = 8n + 11n*kk
    let te = ts + 6n

    * the replica loop rings for longer than the ring frequency takes to
    * settle, so vrd and the pump current are averaged over the last 4 ns only
    let tr = ts + 2n
    let t2 = -1
    let t3 = -1
    let ta = -1
    let tb = -1
    let periods = 0

    * rough period for the count, from just after the step
    let tq = ts - 3n
    meas tran t2 when v(vco_out)=$&vth rise=2 td=$&tq
    meas tran t3 when v(vco_out)=$&vth rise=3 td=$&tq
    if t2 > 0 & t3 > t2
      let tp = t3 - t2
      let tlead = ts - tp
      meas tran ta when v(vco_out)=$&vth rise=2 td=$&tlead
      let periods = floor((te - ta)/tp - 0.5)
    end
    if ta > 0 & periods >= 1
      let last = periods + 2
      meas tran tb when v(vco_out)=$&vth rise=$&last td=$&tlead
    end
    if periods >= 1 & tb > ta & tb < te
      let f = periods/(tb - ta)
      let ftop = f
      meas tran ia avg i(vicp) from=$&tr to=$&te
      meas tran vr avg v(xvco.nrd) from=$&tr to=$&te
      let icp = -ia
      echo "vco_point $b $&vc $&f $&icp $&vr"
    else
      echo "vco_error band $b vctrl $&vc does not oscillate"
      let nf = $failed + 1
      set failed = "$&nf"
    end
    let kk = kk + 1
    set k = "$&kk"
  end
  if $b = 7
    let ta = -1
    let tb = -1
    meas tran ta when v(vco_out)=$&vth rise=2 td=132n
    meas tran tb when v(vco_out)=$&vth rise=7 td=132n
    if ta > 0 & tb > ta & tb < 140n
      let f = 5/(tb - ta)
      echo "vco_rail $&f"
    else
      echo "vco_error band 7 vctrl at vdd does not oscillate"
      let nf = $failed + 1
      set failed = "$&nf"
    end
  end
  if ftop > 0
    let h = 1/(50*1.15*ftop)
    set hmax = "$&h"
  end
  destroy all
  let bb = $b + 1
  set b = "$&bb"
end
if $failed > 0
  echo "vco_error $failed points without oscillation"
end
.endc
.end
