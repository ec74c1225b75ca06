filter values, control node capacitance and preset source resistance
vsup vdd 0 {vdd}

* filter alone, driven at vctrl
xlpf nf 0 lpf
vf nf 0 dc 0.55 ac 1

* control node without the filter: pump idle, oscillator input, band 3
xbias iunit iamp vmid vrf vdd 0 bias
xvco nc b1 b1 0 iunit iamp icp_ref vco_out vdd 0 vco
xcp 0 vdd 0 vdd icp_ref iamp vdd 0 vmid nc vdd 0 cp
vc nc 0 dc 0.55 ac 1
vb1 b1 0 {vdd}

* preset path: pump off, preset high, a test current into the control node.
* the pump's reference is the nmos mirror of iamp from the preset bench.
xbiasp iunitp iampp vmidp vrfp vdd 0 bias
xcpp 0 vdd 0 vdd icp_refp iampp 0 vdd vmidp np vdd 0 cp
xrefp icp_refp iampp 0 0 sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
ip 0 np dc 0 ac 1

.control
set num_threads=1
op
let vm = v(vmidp)
let vn = v(np)
echo "lpf_vmid $&vm $&vn"
ac dec 1 1e3 1e7
let k = 0
while k < 5
  let f = real(frequency[k])
  let yf = -i(vf)[k]
  let vmf = v(xlpf.mid)[k]
  let yc = -i(vc)[k]
  let zp = v(np)[k]
  let p1 = real(yf)
  let p2 = imag(yf)
  let p3 = real(vmf)
  let p4 = imag(vmf)
  let p5 = real(yc)
  let p6 = imag(yc)
  let p7 = real(zp)
  let p8 = imag(zp)
  echo "lpf_point $&f $&p1 $&p2 $&p3 $&p4 $&p5 $&p6 $&p7 $&p8"
  let k = k + 1
end
.endc
.end
