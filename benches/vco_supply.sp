oscillator frequency against supply at band 4 and a fixed vctrl
vsup vdd 0 {vdd}
xbias iunit iamp vmid vdd 0 bias
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco

* band 4 through kit buffers
vb0 in0 0 0
vb1 in1 0 0
vb2 in2 0 {vdd}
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
