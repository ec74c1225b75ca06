oscillator alone at the two ends of its range, for the readings of its netlists
.options method=trap

vsup vdd 0 {vdd}

* unit and amplifier currents from the bias block, as in the band table
xbias iunit iamp vmid vrf vdd 0 bias
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco

* band bits through kit buffers, set by each run
vb0 in0 0 0
vb1 in1 0 0
vb2 in2 0 0
xbb0 band0 in0 vdd 0 sg13g2_buf_1
xbb1 band1 in1 vdd 0 sg13g2_buf_1
xbb2 band2 in2 vdd 0 sg13g2_buf_1
vctrl vctrl 0 0.80

* vco_out loads as in lock: the output buffer with its gate open into the clock tree root,
* and the prescaler dividing by 4
xtie_high tie_high vdd 0 sg13g2_tiehi
xtie_low tie_low vdd 0 sg13g2_tielo
xout vco_out tie_high clk_out vdd 0 outbuf
cclock_root clk_out 0 200f
xpre vco_out tie_low pre_out vdd 0 prescaler
cpre_out pre_out 0 10f

* icp_ref into the pump's reference mirror: the diode xpr of ip/cp.sp and the four gates it
* drives, as in the band table
xpr icp_ref icp_ref vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xpc 0 icp_ref vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpu 0 icp_ref vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xb5 0 icp_ref vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xo2 0 icp_ref vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* start the ring from its balanced operating point
.ic v(xvco.r1)=0

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
let vm = v(vmid)
set vmid = "$&vm"
destroy all

* band 7 with vctrl at 0.80 v, band 0 with vctrl at 0.30 v, and band 0 with vctrl at the bias's
* vmid, where the band search counts it; 5 ps steps read a 1.5 ghz ring about 0.04 % low
* with trap, and every whole period from 14 to 30 ns is averaged, the first edge after 14 ns
* left out as in the band table. A case without a whole period at vco_out prints no figure but
* its error line with the swing of r1, and the other cases still print their own
* (tools/vco_readings.py takes either)
foreach case 1 2 3
  if $case = 1
    alter vb0 dc = $vsup
    alter vb1 dc = $vsup
    alter vb2 dc = $vsup
    alter vctrl dc = 0.80
    set name = f_band7_ghz
  else
    alter vb0 dc = 0
    alter vb1 dc = 0
    alter vb2 dc = 0
    alter vctrl dc = 0.30
    set name = f_band0_ghz
  end
  if $case = 3
    alter vctrl dc = $vmid
    set name = f_band0_vmid_ghz
  end
  tran 5p 30n 0 5p
  let vth = 0.5*$vsup
  * the edges are looked for only where vco_out swings rail to rail in both halves of the
  * window (a period under 4 ns, 0.25 ghz and up), so that no measure fails and the sign-off
  * command keeps the other case's figure
  meas tran olo min v(vco_out) from=14n to=30n
  meas tran ohi max v(vco_out) from=14n to=30n
  meas tran alo min v(vco_out) from=14n to=22n
  meas tran ahi max v(vco_out) from=14n to=22n
  meas tran blo min v(vco_out) from=22n to=30n
  meas tran bhi max v(vco_out) from=22n to=30n
  let t2 = -1
  let t3 = -1
  let tb = -1
  if ahi - alo > 0.8*$vsup & bhi - blo > 0.8*$vsup
    meas tran t2 when v(vco_out)=$&vth rise=2 td=14n
    meas tran t3 when v(vco_out)=$&vth rise=3 td=14n
  end
  if t2 > 0 & t3 > t2
    let periods = floor((30n - t2)/(t3 - t2) - 0.5)
    let last = periods + 2
    meas tran tb when v(vco_out)=$&vth rise=$&last td=14n
  end
  if t2 > 0 & t3 > t2 & tb > t2 & tb <= 30n
    let f = periods/(tb - t2)/1e9
    echo $name = $&f
  else
    meas tran r1lo min v(xvco.r1) from=14n to=30n
    meas tran r1hi max v(xvco.r1) from=14n to=30n
    echo vco_reading_error $name has no whole period at vco_out after 14 ns, vco_out from $&olo to $&ohi v, r1 from $&r1lo to $&r1hi v
  end
  destroy all
end
.endc
.end
