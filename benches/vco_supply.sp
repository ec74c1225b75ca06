oscillator frequency against supply at band 4 and a fixed vctrl
vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco

* band 4 through kit buffers
vb0 in0 0 0
vb1 in1 0 0
vb2 in2 0 {vdd}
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

* pump reference diode, the pump held idle with cp_en low and preset low
* vicp reads the oscillator's copy current into the diode
vicp icp_ref icp_diode 0
xcp tie_low tie_high tie_low tie_high icp_diode iamp tie_low tie_low vmid vctrl vdd 0 cp

* vctrl held at the middle of the window at every supply
vctrl vctrl 0 0.55

.ic v(xvco.r1)=0

.options method=trap
.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
let vm = v(vmid)
set vmid = "$&vm"

* 10 ps is the oscillator bench's first step for the upper bands
tran 10p 60n 0 10p
let vth = 0.5*$vsup

* whole periods between 20 and 58 ns, counted from the second rise as in the oscillator bench
let ts = 20n
let te = 58n
let t2 = -1
let t3 = -1
let ta = -1
let tb = -1
let periods = 0
meas tran t2 when v(vco_out)=$&vth rise=2 td=$&ts
meas tran t3 when v(vco_out)=$&vth rise=3 td=$&ts
if t2 > 0 & t3 > t2
  let tp = t3 - t2
  let ta = t2
  let periods = floor((te - ta)/tp - 0.5)
end
if ta > 0 & periods >= 1
  let last = periods + 2
  meas tran tb when v(vco_out)=$&vth rise=$&last td=$&ts
end
if periods >= 1 & tb > ta & tb < te
  let f = periods/(tb - ta)
  meas tran ia avg i(vicp) from=$&ts to=$&te
  let icp = -ia
  echo "vco_supply $vsup $vmid $&f $&icp"
else
  echo "vco_error band 4 at vctrl 0.55 v does not oscillate"
end
.endc
.end
