oscillator device noise into the first ring node at instants of the cycle
* the jitter budget writes the band bits, vctrl and the node voltages of each instant into the
* run folder
.include jitter_ring_points.spice
vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd 0 vco

* vco_out loads as in the loop: the output buffer with its gate open into the clock tree
* root, and the prescaler dividing by 4. The counter is left out, since its operating point
* would not converge at ff_cold, and 8 fF stands for its eight clock gates.
xtie_en clk_en vdd 0 sg13g2_tiehi
xout vco_out clk_en clk_out vdd 0 outbuf
cclock_root clk_out 0 200f
xtie_mc mc vdd 0 sg13g2_tielo
xpre vco_out mc pre_out vdd 0 prescaler
cpre_load pre_out 0 8f

* the pump's reference diode on icp_ref, the pump idle as between pulses in lock
xcp 0 vdd 0 vdd icp_ref iamp vdd 0 vmid vctrl vdd 0 cp

* ring nodes and starving gates held at the instant's voltages. The gates are held so that
* the unit-current chain, which the budget takes from its own deck, adds nothing here.
vh1 xvco.r1 0 0
vh2 xvco.r2 0 0
vh3 xvco.r3 0 0
vhn xvco.nsum 0 0
vhp xvco.pst 0 0

* the current into r1 as a voltage, 1 v a ampere
hsense sense 0 vh1 1

* noise input for ngspice only, connected to nothing else
vin nin 0 dc 0 ac 1
rin nin 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let k = 0
while k < ring_points
  set j = "$&k"
  let x = r1_$j
  alter vh1 dc = $&x
  let x = r2_$j
  alter vh2 dc = $&x
  let x = r3_$j
  alter vh3 dc = $&x
  let x = nsum_$j
  alter vhn dc = $&x
  let x = pst_$j
  alter vhp dc = $&x
  noise v(sense) vin dec 2 1k 100meg 1
  setplot noise1
  * the first stage's devices, finger by finger as drawn in ip/vco.sp
  wrdata ring_noise_$j onoise_spectrum onoise_n.xvco.xpi1_1.nsg13_lv_pmos onoise_n.xvco.xpi1_2.nsg13_lv_pmos onoise_n.xvco.xpi1_3.nsg13_lv_pmos onoise_n.xvco.xpi1_4.nsg13_lv_pmos onoise_n.xvco.xni1_1.nsg13_lv_nmos onoise_n.xvco.xni1_2.nsg13_lv_nmos onoise_n.xvco.xps1_1.nsg13_lv_pmos onoise_n.xvco.xps1_2.nsg13_lv_pmos onoise_n.xvco.xps1_3.nsg13_lv_pmos onoise_n.xvco.xps1_4.nsg13_lv_pmos onoise_n.xvco.xps1_5.nsg13_lv_pmos onoise_n.xvco.xps1_6.nsg13_lv_pmos onoise_n.xvco.xps1_7.nsg13_lv_pmos onoise_n.xvco.xps1_8.nsg13_lv_pmos onoise_n.xvco.xps1_9.nsg13_lv_pmos onoise_n.xvco.xps1_10.nsg13_lv_pmos onoise_n.xvco.xps1_11.nsg13_lv_pmos onoise_n.xvco.xps1_12.nsg13_lv_pmos onoise_n.xvco.xns1_1.nsg13_lv_nmos onoise_n.xvco.xns1_2.nsg13_lv_nmos onoise_n.xvco.xns1_3.nsg13_lv_nmos onoise_n.xvco.xns1_4.nsg13_lv_nmos onoise_n.xvco.xns1_5.nsg13_lv_nmos onoise_n.xvco.xns1_6.nsg13_lv_nmos
  destroy all
  let k = k + 1
end
.endc
.end
