pfd into the charge pump: net charge per comparison against phase offset
* held vctrl and pump reference current of this run
.include pfd_gain_point.spice

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vpfd vdd_pfd_src 0 {vdd}
Rpfd vdd_pfd_src vdd_pfd 1

* reference edges every 20 ns from 10 ns, each fdiv offset twice in a row after a first
* comparison at zero that follows the operating point and is left out:
* 0 +10p -10p +25p -25p +50p -50p +100p -100p +300p -300p
* then up alone from 470 ns to fdiv at 480 ns, and down alone from 490 ns to ref at 500 ns.
* The slower source is delayed by the drivers' skew, which a first run measures, so that the
* offsets hold at the PFD's inputs.
.param pfd_skew=0
Vref ref_src 0 pwl(0.0000n 0 10.0000n 0 10.0300n {vdd} 20.0000n {vdd} 20.0300n 0 30.0000n 0 30.0300n {vdd}
+ 40.0000n {vdd} 40.0300n 0 50.0000n 0 50.0300n {vdd} 60.0000n {vdd} 60.0300n 0 70.0000n 0
+ 70.0300n {vdd} 80.0000n {vdd} 80.0300n 0 90.0000n 0 90.0300n {vdd} 100.0000n {vdd} 100.0300n 0
+ 110.0000n 0 110.0300n {vdd} 120.0000n {vdd} 120.0300n 0 130.0000n 0 130.0300n {vdd} 140.0000n {vdd}
+ 140.0300n 0 150.0000n 0 150.0300n {vdd} 160.0000n {vdd} 160.0300n 0 170.0000n 0 170.0300n {vdd}
+ 180.0000n {vdd} 180.0300n 0 190.0000n 0 190.0300n {vdd} 200.0000n {vdd} 200.0300n 0 210.0000n 0
+ 210.0300n {vdd} 220.0000n {vdd} 220.0300n 0 230.0000n 0 230.0300n {vdd} 240.0000n {vdd} 240.0300n 0
+ 250.0000n 0 250.0300n {vdd} 260.0000n {vdd} 260.0300n 0 270.0000n 0 270.0300n {vdd} 280.0000n {vdd}
+ 280.0300n 0 290.0000n 0 290.0300n {vdd} 300.0000n {vdd} 300.0300n 0 310.0000n 0 310.0300n {vdd}
+ 320.0000n {vdd} 320.0300n 0 330.0000n 0 330.0300n {vdd} 340.0000n {vdd} 340.0300n 0 350.0000n 0
+ 350.0300n {vdd} 360.0000n {vdd} 360.0300n 0 370.0000n 0 370.0300n {vdd} 380.0000n {vdd} 380.0300n 0
+ 390.0000n 0 390.0300n {vdd} 400.0000n {vdd} 400.0300n 0 410.0000n 0 410.0300n {vdd} 420.0000n {vdd}
+ 420.0300n 0 430.0000n 0 430.0300n {vdd} 440.0000n {vdd} 440.0300n 0 450.0000n 0 450.0300n {vdd}
+ 460.0000n {vdd} 460.0300n 0 470.0000n 0 470.0300n {vdd} 480.0000n {vdd} 480.0300n 0 500.0000n 0
+ 500.0300n {vdd}) td={max(pfd_skew, 0)}
Vfdiv fdiv_src 0 pwl(0.0000n 0 10.0000n 0 10.0300n {vdd} 20.0000n {vdd} 20.0300n 0 30.0000n 0 30.0300n {vdd}
+ 40.0000n {vdd} 40.0300n 0 50.0000n 0 50.0300n {vdd} 60.0000n {vdd} 60.0300n 0 70.0100n 0
+ 70.0400n {vdd} 80.0100n {vdd} 80.0400n 0 90.0100n 0 90.0400n {vdd} 100.0100n {vdd} 100.0400n 0
+ 109.9900n 0 110.0200n {vdd} 119.9900n {vdd} 120.0200n 0 129.9900n 0 130.0200n {vdd} 139.9900n {vdd}
+ 140.0200n 0 150.0250n 0 150.0550n {vdd} 160.0250n {vdd} 160.0550n 0 170.0250n 0 170.0550n {vdd}
+ 180.0250n {vdd} 180.0550n 0 189.9750n 0 190.0050n {vdd} 199.9750n {vdd} 200.0050n 0 209.9750n 0
+ 210.0050n {vdd} 219.9750n {vdd} 220.0050n 0 230.0500n 0 230.0800n {vdd} 240.0500n {vdd} 240.0800n 0
+ 250.0500n 0 250.0800n {vdd} 260.0500n {vdd} 260.0800n 0 269.9500n 0 269.9800n {vdd} 279.9500n {vdd}
+ 279.9800n 0 289.9500n 0 289.9800n {vdd} 299.9500n {vdd} 299.9800n 0 310.1000n 0 310.1300n {vdd}
+ 320.1000n {vdd} 320.1300n 0 330.1000n 0 330.1300n {vdd} 340.1000n {vdd} 340.1300n 0 349.9000n 0
+ 349.9300n {vdd} 359.9000n {vdd} 359.9300n 0 369.9000n 0 369.9300n {vdd} 379.9000n {vdd} 379.9300n 0
+ 390.3000n 0 390.3300n {vdd} 400.3000n {vdd} 400.3300n 0 410.3000n 0 410.3300n {vdd} 420.3000n {vdd}
+ 420.3300n 0 429.7000n 0 429.7300n {vdd} 439.7000n {vdd} 439.7300n 0 449.7000n 0 449.7300n {vdd}
+ 459.7000n {vdd} 459.7300n 0 480.0000n 0 480.0300n {vdd} 485.0000n {vdd} 485.0300n 0 490.0000n 0
+ 490.0300n {vdd}) td={max(-pfd_skew, 0)}

* inputs driven as in the loop: ref through a kit buffer, fdiv by the counter's output
* inverter into the counter's own gates and wire and the logic's input. The PFD sees the
* slow fdiv edge about 30 ps after its mid-supply crossing at tt, so edges of equal speed
* would move the zero of net charge by that much.
Xref ref ref_src vdd 0 sg13g2_buf_2
Xfdivu fdivu fdiv_src vdd 0 sg13g2_inv_1
XNfdiv fdiv fdivu 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPfdiv fdiv fdivu vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
cfdiv fdiv 0 17f $ rise of 66, 92 and 46 ps at tt, ss_hot and ff_cold, as fdiv in the loop

Xdut ref fdiv up upb dn dnb vdd_pfd 0 pfd

* pump with its own bias, enabled, vctrl held
xbias iunit iamp vmid vrf vdd 0 bias

* the oscillator's mirror gates on iunit and iamp, as in the loop. Unloaded, iunit leaves the
* bias's vmid loop ringing at ff_cold, and vmid reaches vctrl through the open preset switch.
xlb 0 iunit vdd vdd sg13_lv_pmos w=161.6u l=5u ng=32 as=32.22p ad=30.7p ps=184.46u pd=173.76u  $ base current mirror
xlu0 0 iunit vdd vdd sg13_lv_pmos w=40.4u l=5u ng=8 as=9.191p ad=7.676p ps=54.14u pd=43.44u  $ band mirrors
xlu1 0 iunit vdd vdd sg13_lv_pmos w=80.8u l=5u ng=16 as=16.87p ad=15.35p ps=97.58u pd=86.88u
xlu2 0 iunit vdd vdd sg13_lv_pmos w=161.6u l=5u ng=32 as=32.22p ad=30.7p ps=184.46u pd=173.76u
xla vdd iamp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ amplifier bias
Iicp icp_src 0 {pfd_icp}
Ricp icp_ref icp_src 1k
cicp icp_ref 0 20f $ wire estimate
ven en_src 0 {vdd}
vpr pr_src 0 0
xben cp_en en_src vdd 0 sg13g2_buf_1
xbpr preset pr_src vdd 0 sg13g2_buf_1
xcp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd 0 cp
Vhold hold 0 {pfd_vctrl}
Rhold vctrl hold 1

* the charge near zero offset is a few fC, which the default tolerances blur by tens of percent
* 100 gohm from every node to ground: at ss, 1.14 v and -40 c with slow passives the operating
* point is not found without it, and with 1 tohm it was not found at ss_hot's lock vctrl
.options method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-18 rshunt=1e11
.control
set num_threads=1

* skew of the two drivers at the first comparison, at zero offset
tran 1p 20n 0 50p
let half = 0
meas tran half avg v(vdd_src) from=1n to=9n
let half = half/2
let tref = 0
let tfdiv = 0
meas tran tref when v(ref)=$&half rise=1
meas tran tfdiv when v(fdiv)=$&half rise=1
if tref = 0 | tfdiv = 0
  echo pfd_gain_failed no input edges in the skew run
  quit 1
end
let skew = tfdiv - tref
set skew = "$&skew"
alterparam pfd_skew = $skew
reset

* steps of up to 50 ps give the charges of 5 ps steps within 0.01 fC at a third of the CPU
tran 1p 502n 0 50p
let tend = time[length(time) - 1]
if tend < 501.9n
  echo pfd_gain_failed run stopped at $&tend
  quit 1
end
let offsets = 0*vector(23)
let offsets[3] = 10p
let offsets[4] = 10p
let offsets[5] = -10p
let offsets[6] = -10p
let offsets[7] = 25p
let offsets[8] = 25p
let offsets[9] = -25p
let offsets[10] = -25p
let offsets[11] = 50p
let offsets[12] = 50p
let offsets[13] = -50p
let offsets[14] = -50p
let offsets[15] = 100p
let offsets[16] = 100p
let offsets[17] = -100p
let offsets[18] = -100p
let offsets[19] = 300p
let offsets[20] = 300p
let offsets[21] = -300p
let offsets[22] = -300p

* offsets at the PFD's inputs, each within 0.5 ps of its nominal one
let half = 0
meas tran half avg v(vdd_src) from=1n to=9n
let half = half/2
let worst = 0
let k = 0
while k < 23
  let edge = k + 1
  let tref = 0
  let tfdiv = 0
  meas tran tref when v(ref)=$&half rise=$&edge
  meas tran tfdiv when v(fdiv)=$&half rise=$&edge
  if tref = 0 | tfdiv = 0
    echo pfd_gain_failed no input edges at comparison $&k
    quit 1
  end
  let miss = abs(tfdiv - tref - offsets[k])
  if miss > worst
    let worst = miss
  end
  let k = k + 1
end
let rref = 0
let rfdiv = 0
let low = 0.4*half
let high = 1.6*half
meas tran rref trig v(ref) val=$&low rise=2 targ v(ref) val=$&high rise=2
meas tran rfdiv trig v(fdiv) val=$&low rise=2 targ v(fdiv) val=$&high rise=2
echo pfd_edges $skew $&worst $&rref $&rfdiv
if worst > 0.5p
  echo pfd_gain_failed an offset at the inputs is $&worst off
  quit 1
end

* charge into vctrl over each whole period, so a steady leak is the same in every one
let k = 1
while k < 23
  let t0 = 9n + k*20n
  let t1 = t0 + 20n
  let dt = offsets[k]
  let q = 1
  meas tran q integ i(Vhold) from=$&t0 to=$&t1
  if q = 1
    echo pfd_gain_failed $&k
    quit 1
  end
  echo pfd_charge $&k $&dt $&q
  let k = k + 1
end

* dc currents over the settled middle of each long pulse, both positive
let iup = 0
let idn = 0
meas tran iup avg i(Vhold) from=473n to=479n
meas tran idn avg i(Vhold) from=493n to=499n
if iup = 0 | idn = 0
  echo pfd_gain_failed dc currents
  quit 1
end
let idn = -idn
echo pfd_dc $&iup $&idn
let vheld = 0
meas tran vheld avg v(vctrl) from=10n to=500n
if vheld = 0
  echo pfd_gain_failed held vctrl
  quit 1
end
echo pfd_vctrl $&vheld
quit 0
.endc
.end
