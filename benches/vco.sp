oscillator alone, highest band at the top of the control window
.options method=trap

vsup vdd 0 {vdd}

* unit current: vmid across a copy of the bias block's r_u, mirrored into the bias's unit
* diode, so that the current follows the corner's sheet as in the loop. The bandgap core
* holds vmid at 0.546 to 0.555 v over the corners
vmid vmid 0 0.55
vru vmid ru0 0
xru1 ru0 ru1 0 rppd w=1u l=12.9u
xru2 ru1 ru2 0 rppd w=1u l=12.9u
xru3 ru2 0 0 rppd w=1u l=12.9u
fu iunit 0 vru 1
xu iunit iunit vdd vdd sg13_lv_pmos w=40u l=5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* amplifier bias, the bias block's iamp diode at its own 10 ua
iamp vdd iamp 10u
xna iamp iamp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* band 7 through kit buffers
xbb0 band0 vdd vdd 0 sg13g2_buf_1
xbb1 band1 vdd vdd 0 sg13g2_buf_1
xbb2 band2 vdd vdd 0 sg13g2_buf_1

vctrl vctrl 0 0.80

xdut vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco

* vco_out loads as in lock: the output buffer with its gate open into the clock tree root,
* and the prescaler dividing by 4
xtie_high tie_high vdd 0 sg13g2_tiehi
xtie_low tie_low vdd 0 sg13g2_tielo
xout vco_out tie_high clk_out vdd 0 outbuf
cclock_root clk_out 0 200f
xpre vco_out tie_low pre_out vdd 0 prescaler
cpre_out pre_out 0 10f

* icp_ref into the pump's reference mirror: the diode xpr of ip/cp.sp and the four gates it drives
xpr icp_ref icp_ref vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xpc 0 icp_ref vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpu 0 icp_ref vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xb5 0 icp_ref vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xo2 0 icp_ref vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* start the ring from its balanced operating point, with the unit mirrors' gates already
* settled, since their 15 pf take about 40 ns on the diode alone
.ic v(xdut.r1)=0

.control
set num_threads=1

* 5 ps steps read a 1.5 ghz ring about 0.04 % low with trap
tran 5p 30n 0 5p
let vth = 0.5*v(vdd)[length(time) - 1]

* every whole period from 14 to 30 ns, the first edge after td left out as in the band table
let t2 = -1
let t3 = -1
meas tran t2 when v(vco_out)=$&vth rise=2 td=14n
meas tran t3 when v(vco_out)=$&vth rise=3 td=14n
if t2 < 0 | t3 <= t2
  echo vco_error the ring does not oscillate
  quit 1
end
let periods = floor((30n - t2)/(t3 - t2) - 0.5)
let last = periods + 2
let tb = -1
meas tran tb when v(vco_out)=$&vth rise=$&last td=14n
if tb <= t2 | tb > 30n
  echo vco_error no whole period after 14 ns
  quit 1
end
let fmax = periods/(tb - t2)/1e9
echo fmax_ghz = $&fmax
.endc
.end
