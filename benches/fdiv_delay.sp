delay from the divider's clock to fdiv at 0.9 GHz
Vdd vdd 0 {vdd}

* 0.9 GHz clock through a kit buffer, as in the divide-ratio bench
Vclk clk_src 0 pulse(0 {vdd} 0.3n 20p 20p 535.6p 1.1111n)
Xclk clk clk_src vdd 0 sg13g2_buf_4

* reset released at 2 ns, S = 2
Vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
Xrst rst rst_src vdd 0 sg13g2_inv_1
Vs0 s0 0 0
Vs1 s1 0 {vdd}
Vs2 s2 0 0

Xdut clk s0 s1 s2 rst fdiv vdd 0 divider

* next stages
Xob clk clk_out vdd 0 outbuf
Cob clk_out 0 200f
Xpfd_clk fdiv_load fdiv vdd 0 sg13g2_inv_1

.options method=trap
.control
set num_threads=1
tran 5p 24n 0 25p
let vh = v(vdd)[0]/2
let tc = -1
let tf = -1
meas tran tc when v(clk)=$&vh rise=1
meas tran tf when v(fdiv)=$&vh rise=1 td=3n
if tf < 0
  echo fdiv_delay_failed no divided edge
  quit 1
end
let period = 1.1111n
let lag = tf - tc - period*floor((tf - tc)/period)
echo "fdiv_delay $&lag $&tc $&tf"
quit 0
.endc
.end
