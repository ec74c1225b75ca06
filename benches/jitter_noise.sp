unit-current chain and pump noise at the lock point
* the jitter budget writes the band bits and vctrl into the run folder
.include jitter_noise_setup.spice
vsup vdd 0 {vdd}
xbias iunit iamp vmid vrf vdd 0 bias

* the oscillator feeds the pump reference as in the loop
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

* both pump branches on, vctrl held at the lock voltage
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
ven cp_en 0 {vdd}
vpr preset 0 0
xcp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd 0 cp

* pump output current as a voltage, 1 v a ampere
hsense sense 0 vctrl 1

* The ring's starving gates, each weighted by the frequency's slope against that gate alone
* (slope_n, slope_p, measured by the jitter budget with the gates held) and the sum scaled so
* that vctrl itself reaches chain at a gain of 1. Their noise is then the chain's noise referred
* to vctrl.
echain nmix 0 xvco.nsum 0 1
epchain chain nmix xvco.pst 0 1

vin nin 0 dc 0 ac 1
rin nin 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ip = i(vctrl)
let vn = v(xvco.nsum)
let vp = v(xvco.pst)
echo "jitter_op $&ip $&vn $&vp"
ac lin 1 1k 1k
let gn = real(v(xvco.nsum))
let gp = real(v(xvco.pst))
let ks = slope_n*gn + slope_p*gp
let kn = slope_n/ks
let kp = slope_p/ks
echo "jitter_gain $&gn $&gp"
echo "jitter_weight $&kn $&kp"
alter echain gain = $&kn
alter epchain gain = $&kp
ac lin 1 1k 1k
let gc = real(v(chain))
echo "jitter_mix $&gc"
destroy all
noise v(chain) vctrl dec 2 1k 100meg 1
setplot noise1
wrdata jitter_chain onoise_spectrum
destroy all

* every device's share at 1 MHz
noise v(chain) vctrl lin 1 1meg 1meg 1
setplot noise1
print all > jitter_shares.txt
destroy all
noise v(sense) vin dec 2 1k 100meg 1
setplot noise1
wrdata jitter_pump onoise_spectrum
.endc
.end
