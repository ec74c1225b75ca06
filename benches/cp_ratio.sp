pump currents over the oscillator's pump reference
vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias

* the oscillator feeds the pump reference as in the loop
xvco vctrl band0 band1 band2 iunit iamp nref vco_out vdd 0 vco
vref icp_ref nref 0

* one nested sweep: vsel counts three states in each band (up on, down on,
* reference held at vdd - 0.5 v as in the band table bench), so the ring's
* operating point is found once rather than once a sweep
vsel sel 0 0
bb0 in0 0 v = {vdd}*(floor(v(sel)/3 + 0.01) - 2*floor(v(sel)/6 + 0.01))
bb1 in1 0 v = {vdd}*(floor(v(sel)/6 + 0.01) - 2*floor(v(sel)/12 + 0.01))
bb2 in2 0 v = {vdd}*floor(v(sel)/12 + 0.01)
bup upin 0 v = {vdd}*(v(sel) - 3*floor(v(sel)/3 + 0.01) < 0.5 ? 1 : 0)
bdn dnin 0 v = {vdd}*(abs(v(sel) - 3*floor(v(sel)/3 + 0.01) - 1) < 0.5 ? 1 : 0)
bhold icp_ref 0 i = (v(sel) - 3*floor(v(sel)/3 + 0.01) > 1.5 ? 1 : 0)*(v(icp_ref) - {vdd} + 0.5)*1e3

* band bits, pump steering and controls through kit buffers
xbb0 band0 in0 vdd 0 sg13g2_buf_1
xbb1 band1 in1 vdd 0 sg13g2_buf_1
xbb2 band2 in2 vdd 0 sg13g2_buf_1
ven enin 0 {vdd}
vpr prin 0 0
xbup up upin vdd 0 sg13g2_buf_1
xiup upb upin vdd 0 sg13g2_inv_1
xbdn dn dnin vdd 0 sg13g2_buf_1
xidn dnb dnin vdd 0 sg13g2_inv_1
xben cp_en enin vdd 0 sg13g2_buf_1
xbpr preset prin vdd 0 sg13g2_buf_1

xcp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd 0 cp

* vctrl held by a source that takes the pump current
vctrl vctrl 0 0.55

* Newton gets 150 iterations a sweep point, not 50: with the oscillator drawn in 4.25 um
* fingers, cp_ratio's sweep at ff_cold fell back on gmin and source stepping at band 4 and
* stopped there; 500 met the same points at twice the CPU, and the default now lands on other
* operating points at ff_cold (doc/failures.rst, DC sweep stopped at ff_cold)
.options itl2=150
.control
set num_threads=1
dc vctrl 0.30 0.8001 0.05 vsel 0 23 1
let ip = i(vctrl)
let ir = i(vref)
let vc = v(vctrl)
let vs = v(sel)
let vh = v(icp_ref)
set k = 0
while $k < 264
  let kk = $k
  let p1 = vs[kk]
  let p2 = vc[kk]
  let p3 = ip[kk]
  let p4 = ir[kk]
  let p5 = vh[kk]
  echo "cp_point $&p1 $&p2 $&p3 $&p4 $&p5"
  let kk = kk + 1
  set k = "$&kk"
end
.endc
.end
