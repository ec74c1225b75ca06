pfd into the charge pump: net charge per comparison against phase offset

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vpfd vdd_pfd_src 0 {vdd}
Rpfd vdd_pfd_src vdd_pfd 1

* reference edges every 20 ns from 10 ns
* fdiv offsets per cycle: 0 0 +10p -10p +25p -25p +50p -50p +100p -100p +300p -300p, the first
* comparison left out because it follows the operating point
* then up alone from 250 ns to fdiv at 260 ns, and down alone from 270 ns to ref at 280 ns
Vref ref_src 0 pwl(0.0000n 0 10.0000n 0 10.0300n {vdd} 20.0000n {vdd} 20.0300n 0 30.0000n 0 30.0300n {vdd}
+ 40.0000n {vdd} 40.0300n 0 50.0000n 0 50.0300n {vdd} 60.0000n {vdd} 60.0300n 0 70.0000n 0
+ 70.0300n {vdd} 80.0000n {vdd} 80.0300n 0 90.0000n 0 90.0300n {vdd} 100.0000n {vdd}
+ 100.0300n 0 110.0000n 0 110.0300n {vdd} 120.0000n {vdd} 120.0300n 0 130.0000n 0
+ 130.0300n {vdd} 140.0000n {vdd} 140.0300n 0 150.0000n 0 150.0300n {vdd} 160.0000n {vdd}
+ 160.0300n 0 170.0000n 0 170.0300n {vdd} 180.0000n {vdd} 180.0300n 0 190.0000n 0
+ 190.0300n {vdd} 200.0000n {vdd} 200.0300n 0 210.0000n 0 210.0300n {vdd} 220.0000n {vdd}
+ 220.0300n 0 230.0000n 0 230.0300n {vdd} 240.0000n {vdd} 240.0300n 0 250.0000n 0
+ 250.0300n {vdd} 260.0000n {vdd} 260.0300n 0 280.0000n 0 280.0300n {vdd})
Vfdiv fdiv_src 0 pwl(0.0000n 0 10.0000n 0 10.0300n {vdd} 20.0000n {vdd} 20.0300n 0 30.0000n 0 30.0300n {vdd}
+ 40.0000n {vdd} 40.0300n 0 50.0100n 0 50.0400n {vdd} 60.0100n {vdd} 60.0400n 0 69.9900n 0
+ 70.0200n {vdd} 79.9900n {vdd} 80.0200n 0 90.0250n 0 90.0550n {vdd} 100.0250n {vdd}
+ 100.0550n 0 109.9750n 0 110.0050n {vdd} 119.9750n {vdd} 120.0050n 0 130.0500n 0
+ 130.0800n {vdd} 140.0500n {vdd} 140.0800n 0 149.9500n 0 149.9800n {vdd} 159.9500n {vdd}
+ 159.9800n 0 170.1000n 0 170.1300n {vdd} 180.1000n {vdd} 180.1300n 0 189.9000n 0
+ 189.9300n {vdd} 199.9000n {vdd} 199.9300n 0 210.3000n 0 210.3300n {vdd} 220.3000n {vdd}
+ 220.3300n 0 229.7000n 0 229.7300n {vdd} 239.7000n {vdd} 239.7300n 0 260.0000n 0
+ 260.0300n {vdd} 265.0000n {vdd} 265.0300n 0 270.0000n 0 270.0300n {vdd})
Xref ref ref_src vdd 0 sg13g2_buf_1
Xfdiv fdiv fdiv_src vdd 0 sg13g2_buf_1

Xdut ref fdiv up upb dn dnb vdd_pfd 0 pfd

* pump with its own bias, enabled, vctrl held
xbias iunit iamp vmid vdd 0 bias
Iicp icp_src 0 65u
Ricp icp_ref icp_src 1k
cicp icp_ref 0 20f $ wire estimate
ven en_src 0 {vdd}
vpr pr_src 0 0
xben cp_en en_src vdd 0 sg13g2_buf_1
xbpr preset pr_src vdd 0 sg13g2_buf_1
xcp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd 0 cp
Vhold hold 0 0.55
Rhold vctrl hold 1

* the charge near zero offset is a few fC, which the default tolerances blur by tens of percent
.options method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-18
.control
set num_threads=1
* steps of up to 50 ps give the charges of 5 ps steps within 0.01 fC at a third of the CPU
tran 1p 282n 0 50p
let tend = time[length(time) - 1]
if tend < 281.9n
  echo pfd_gain_failed run stopped at $&tend
  quit 1
end
let offsets = 0*vector(12)
let offsets[2] = 10p
let offsets[3] = -10p
let offsets[4] = 25p
let offsets[5] = -25p
let offsets[6] = 50p
let offsets[7] = -50p
let offsets[8] = 100p
let offsets[9] = -100p
let offsets[10] = 300p
let offsets[11] = -300p

* charge into vctrl over each whole period, so a steady leak is the same in every one
let k = 1
while k < 12
  let t0 = 9n + k*20n
  let t1 = t0 + 20n
  let dt = offsets[k]
  let q = 1
  meas tran q integ i(Vhold) from=$&t0 to=$&t1
  if q = 1
    echo pfd_gain_failed $&k
    quit 1
  end
  echo pfd_charge $&dt $&q
  let k = k + 1
end

* dc currents over the settled middle of each long pulse, both positive
let iup = 0
let idn = 0
meas tran iup avg i(Vhold) from=253n to=259n
meas tran idn avg i(Vhold) from=273n to=279n
if iup = 0 | idn = 0
  echo pfd_gain_failed dc currents
  quit 1
end
let idn = -idn
echo pfd_dc $&iup $&idn
quit 0
.endc
.end
