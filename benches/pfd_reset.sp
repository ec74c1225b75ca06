pfd output widths against phase offset, reset pulse and output skew

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vpfd vdd_pfd_src 0 {vdd}
Rpfd vdd_pfd_src vdd_pfd 1

* reference edges every 20 ns from 10 ns
* fdiv offsets per cycle: 0 0 +10p -10p +25p -25p +50p -50p +100p -100p +1n -1n
Vref ref_src 0 pwl(0.0000n 0 10.0000n 0 10.0300n {vdd} 20.0000n {vdd} 20.0300n 0 30.0000n 0
+ 30.0300n {vdd} 40.0000n {vdd} 40.0300n 0 50.0000n 0 50.0300n {vdd} 60.0000n {vdd} 60.0300n 0
+ 70.0000n 0 70.0300n {vdd} 80.0000n {vdd} 80.0300n 0 90.0000n 0 90.0300n {vdd} 100.0000n {vdd}
+ 100.0300n 0 110.0000n 0 110.0300n {vdd} 120.0000n {vdd} 120.0300n 0 130.0000n 0 130.0300n {vdd}
+ 140.0000n {vdd} 140.0300n 0 150.0000n 0 150.0300n {vdd} 160.0000n {vdd} 160.0300n 0 170.0000n 0
+ 170.0300n {vdd} 180.0000n {vdd} 180.0300n 0 190.0000n 0 190.0300n {vdd} 200.0000n {vdd}
+ 200.0300n 0 210.0000n 0 210.0300n {vdd} 220.0000n {vdd} 220.0300n 0 230.0000n 0 230.0300n {vdd}
+ 240.0000n {vdd} 240.0300n 0)
Vfdiv fdiv_src 0 pwl(0.0000n 0 10.0000n 0 10.0300n {vdd} 20.0000n {vdd} 20.0300n 0 30.0000n 0
+ 30.0300n {vdd} 40.0000n {vdd} 40.0300n 0 50.0100n 0 50.0400n {vdd} 60.0100n {vdd} 60.0400n 0
+ 69.9900n 0 70.0200n {vdd} 79.9900n {vdd} 80.0200n 0 90.0250n 0 90.0550n {vdd} 100.0250n {vdd}
+ 100.0550n 0 109.9750n 0 110.0050n {vdd} 119.9750n {vdd} 120.0050n 0 130.0500n 0 130.0800n {vdd}
+ 140.0500n {vdd} 140.0800n 0 149.9500n 0 149.9800n {vdd} 159.9500n {vdd} 159.9800n 0 170.1000n 0
+ 170.1300n {vdd} 180.1000n {vdd} 180.1300n 0 189.9000n 0 189.9300n {vdd} 199.9000n {vdd}
+ 199.9300n 0 211.0000n 0 211.0300n {vdd} 221.0000n {vdd} 221.0300n 0 229.0000n 0 229.0300n {vdd}
+ 239.0000n {vdd} 239.0300n 0)
Xref ref ref_src vdd 0 sg13g2_buf_1
Xfdiv fdiv fdiv_src vdd 0 sg13g2_buf_1

Xdut ref fdiv up upb dn dnb vdd_pfd 0 pfd

* pump switch drivers: the gates that up, upb, dn and dnb see
Xload_up 0 up 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xload_upb 0 upb 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xload_dn vdd dn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xload_dnb vdd dnb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.options method=trap
.control
set num_threads=1
tran 2p 250n 0 20p
let vh = v(vdd)[0]/2
let offsets = 0*vector(12)
let offsets[2] = 10p
let offsets[3] = -10p
let offsets[4] = 25p
let offsets[5] = -25p
let offsets[6] = 50p
let offsets[7] = -50p
let offsets[8] = 100p
let offsets[9] = -100p
let offsets[10] = 1n
let offsets[11] = -1n
let k = 1
while k < 12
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
meas tran wrst trig v(xdut.rst) val=$&vh rise=1 td=28n targ v(xdut.rst) val=$&vh fall=1 td=28n
if wrst < 0
  echo pfd_reset_failed rst
  quit 1
end
echo pfd_reset_width $&wrst

let tq = -1
let tr = -1
meas tran tq when v(xdut.std)=$&vh fall=1 td=28n
meas tran tr when v(xdut.rst)=$&vh rise=1 td=28n
if tq < 0
  echo pfd_reset_failed delay
  quit 1
end
let dly = tr - tq
echo pfd_reset_delay $&dly

let tu = -1
let tub = -1
meas tran tu when v(up)=$&vh rise=1 td=208n
meas tran tub when v(upb)=$&vh fall=1 td=208n
let skew_up_on = tub - tu
meas tran tu when v(up)=$&vh fall=1 td=208n
meas tran tub when v(upb)=$&vh rise=1 td=208n
let skew_up_off = tub - tu
meas tran tu when v(dn)=$&vh rise=1 td=228n
meas tran tub when v(dnb)=$&vh fall=1 td=228n
let skew_dn_on = tub - tu
let tu = -1
meas tran tu when v(dn)=$&vh fall=1 td=228n
meas tran tub when v(dnb)=$&vh rise=1 td=228n
let skew_dn_off = tub - tu
if tu < 0
  echo pfd_reset_failed skew
  quit 1
end
echo pfd_skew $&skew_up_on $&skew_up_off $&skew_dn_on $&skew_dn_off

let ipfd = 1
meas tran ipfd avg i(Vpfd) from=8n to=250n
if ipfd >= 0
  echo pfd_reset_failed supply
  quit 1
end
let ipfd = -ipfd
echo pfd_supply_current $&ipfd
quit 0
.endc
.end
