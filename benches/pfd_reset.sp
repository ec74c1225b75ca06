pfd output widths against phase offset, reset pulse and output skew

Vdd vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}

* reference edges every 20 ns from 10 ns; fdiv offsets per cycle: 0 0 +100p -100p +1n -1n
Vref ref_src 0 pwl(0 0 10.0000n 0 10.0300n {vdd} 20.0000n {vdd} 20.0300n 0 30.0000n 0 30.0300n {vdd}
+ 40.0000n {vdd} 40.0300n 0 50.0000n 0 50.0300n {vdd} 60.0000n {vdd} 60.0300n 0 70.0000n 0 70.0300n {vdd}
+ 80.0000n {vdd} 80.0300n 0 90.0000n 0 90.0300n {vdd} 100.0000n {vdd} 100.0300n 0 110.0000n 0
+ 110.0300n {vdd} 120.0000n {vdd} 120.0300n 0)
Vfdiv fdiv_src 0 pwl(0 0 10.0000n 0 10.0300n {vdd} 20.0000n {vdd} 20.0300n 0 30.0000n 0 30.0300n {vdd}
+ 40.0000n {vdd} 40.0300n 0 50.1000n 0 50.1300n {vdd} 60.1000n {vdd} 60.1300n 0 69.9000n 0 69.9300n {vdd}
+ 79.9000n {vdd} 79.9300n 0 91.0000n 0 91.0300n {vdd} 101.0000n {vdd} 101.0300n 0 109.0000n 0
+ 109.0300n {vdd} 119.0000n {vdd} 119.0300n 0)
Xref ref ref_src vdd 0 sg13g2_buf_1
Xfdiv fdiv fdiv_src vdd 0 sg13g2_buf_1

Xdut ref fdiv up upb dn dnb vdd_pfd 0 pfd

* pump steering switch gates
Cup up 0 4f
Cupb upb 0 4f
Cdn dn 0 4f
Cdnb dnb 0 4f

.options method=trap
.control
set num_threads=1
tran 2p 125n 0 20p
let vh = v(vdd)[0]/2
let offsets = 0*vector(6)
let offsets[2] = 100p
let offsets[3] = -100p
let offsets[4] = 1n
let offsets[5] = -1n
let k = 1
while k < 6
  let td = 8n + k*20n
  let dt = offsets[k]
  let wup = -1
  let wdn = -1
  meas tran wup trig v(up) val=$&vh rise=1 td=$&td targ v(up) val=$&vh fall=1 td=$&td
  meas tran wdn trig v(dn) val=$&vh rise=1 td=$&td targ v(dn) val=$&vh fall=1 td=$&td
  if wup < 0
    echo pfd_reset_failed up $&k
    quit 1
  end
  if wdn < 0
    echo pfd_reset_failed dn $&k
    quit 1
  end
  echo pfd_point $&dt $&wup $&wdn
  let k = k + 1
end

let wrst = -1
meas tran wrst trig v(xdut.rstb) val=$&vh fall=1 td=28n targ v(xdut.rstb) val=$&vh rise=1 td=28n
if wrst < 0
  echo pfd_reset_failed rstb
  quit 1
end
echo pfd_reset_width $&wrst

let tq = -1
let tr = -1
meas tran tq when v(xdut.qdn)=$&vh rise=1 td=28n
meas tran tr when v(xdut.rstb)=$&vh fall=1 td=28n
let dly = tr - tq
if tq < 0
  echo pfd_reset_failed delay
  quit 1
end
echo pfd_reset_delay $&dly

let tu = -1
let tub = -1
meas tran tu when v(up)=$&vh rise=1 td=88n
meas tran tub when v(upb)=$&vh fall=1 td=88n
let skew_up_on = tub - tu
meas tran tu when v(up)=$&vh fall=1 td=88n
meas tran tub when v(upb)=$&vh rise=1 td=88n
let skew_up_off = tub - tu
meas tran tu when v(dn)=$&vh rise=1 td=106n
meas tran tub when v(dnb)=$&vh fall=1 td=106n
let skew_dn_on = tub - tu
meas tran tu when v(dn)=$&vh fall=1 td=106n
meas tran tub when v(dnb)=$&vh rise=1 td=106n
let skew_dn_off = tub - tu
if tu < 0
  echo pfd_reset_failed skew
  quit 1
end
echo pfd_skew $&skew_up_on $&skew_up_off $&skew_dn_on $&skew_dn_off

let ipfd = 1
meas tran ipfd avg i(Vpfd) from=8n to=125n
if ipfd >= 0
  echo pfd_reset_failed supply
  quit 1
end
let ipfd = -ipfd
echo pfd_supply_current $&ipfd
quit 0
.endc
.end
