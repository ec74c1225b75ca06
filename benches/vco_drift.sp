oscillator bands at the calibration temperature and supply, and at moved temperatures and supplies
* the model bench writes its cases (temperature, supply and bands) and the time steps into
* the run folder; a case's supply feeds the oscillator, its bias and the band buffers
.include vco_drift_bands.spice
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

* vctrl at both ends of the window; the shift is close to linear in vctrl, so
* two points carry it. Each is read over 6 ns, as in the oscillator bench. The
* 0.80 v point starts 9 ns after the step, because 5 ns after a 0.5 v step the
* ring still reads up to 0.15 % off the oscillator bench at ss_hot.
vctrl vctrl 0 pwl(0 0.30 14n 0.30 15n 0.80)

* start the ring from its balanced operating point
.ic v(xvco.r1)=0

* option temp in the control block overrides the corner header's .temp, which
* is the calibration temperature. 1 tohm from every node to ground: at ss, 1.14 v and -40 c
* with slow passives the operating point is not found without it.
.options method=trap rshunt=1e12
.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
set failed = 0
set t = 0
let ncases = drift_cases
set ncases = "$&ncases"
while $t < $ncases
  let celsius = drift_temp_$t
  set celsius = "$&celsius"
  option temp = $celsius
  let sup = drift_vdd_$t
  set vsup = "$&sup"
  alter vsup dc = $vsup
  let mk = drift_bands_$t
  set mask = "$&mk"
  set b = 0
  while $b < 8
    let bb = $b
    let used = floor($mask/2^bb) - 2*floor($mask/2^(bb + 1))
    if used > 0.5
      let x0 = (bb - 2*floor(bb/2))*$vsup
      let x1 = (floor(bb/2) - 2*floor(bb/4))*$vsup
      let x2 = floor(bb/4)*$vsup
      alter vb0 dc = $&x0
      alter vb1 dc = $&x1
      alter vb2 dc = $&x2

      * the step limit of the oscillator bench's run of this band, at every
      * temperature, so that trap's low reading cancels in the shift
      let h = drift_step_$b
      set hmax = "$&h"
      tran 10p 30n 0 $hmax
      let vth = 0.5*$vsup

      * the oscillator bench's count: rise 1 after td is never used, and every
      * whole period in the window is averaged
      set k = 0
      while $k < 2
        let kk = $k
        let vc = 0.30 + 0.50*kk
        let ts = 8n + 16n*kk
        let te = ts + 6n
        let t2 = -1
        let t3 = -1
        let ta = -1
        let tb = -1
        let periods = 0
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
          echo "drift_point $celsius $vsup $b $&vc $&f"
        else
          echo "drift_error band $b vctrl $&vc at $celsius C and $vsup V does not oscillate"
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
