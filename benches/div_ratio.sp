divider ratio at 0.9 GHz with the swallow value stepped from 0 to 4

Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* 0.9 GHz clock through a kit buffer
Vclk clk_src 0 pulse(0 {vdd} 0.3n 20p 20p 535.6p 1.1111n)
Xclk clk clk_src vdd 0 sg13g2_buf_4

* rst released at 20 ns, then S = 0, 1, 2, 3, 4 for 110 ns each from 30 ns
* the sources are inverted because the kit inverters drive the pins
Vrst rst_src 0 pwl(0 0 20n 0 20.05n {vdd})
Vs0 s0_src 0 pwl(0 {vdd} 140n {vdd} 140.05n 0 250n 0 250.05n {vdd} 360n {vdd} 360.05n 0 470n 0 470.05n {vdd})
Vs1 s1_src 0 pwl(0 {vdd} 250n {vdd} 250.05n 0 470n 0 470.05n {vdd})
Vs2 s2_src 0 pwl(0 {vdd} 470n {vdd} 470.05n 0)
Xrst rst rst_src vdd 0 sg13g2_inv_1
Xs0 s0 s0_src vdd 0 sg13g2_inv_1
Xs1 s1 s1_src vdd 0 sg13g2_inv_1
Xs2 s2 s2_src vdd 0 sg13g2_inv_1

Xdut clk s0 s1 s2 rst fdiv vdd_div 0 divider

* next stages: output buffer on clk, and on fdiv an inverter the size of the pfd flip-flop clock input
Xob clk clk_out vdd 0 outbuf
Cob clk_out 0 200f
Xpfd_clk fdiv_load fdiv vdd 0 sg13g2_inv_1

.options method=trap
.control
set num_threads=1
tran 5p 585n 0 25p
let fin = 0.9e9
let vh = v(vdd)[0]/2
let k = 0
while k < 5
  let ts = 30n + k*110n + 35n
  let dt = -1
  meas tran dt trig v(fdiv) val=$&vh rise=1 td=$&ts targ v(fdiv) val=$&vh rise=3 td=$&ts
  if dt < 0
    echo div_ratio_failed $&k
    quit 1
  end
  let ratio = dt*fin/2
  echo div_ratio $&k $&ratio
  let k = k + 1
end
let idiv = 1
meas tran idiv avg i(Vdiv) from=30n to=580n
if idiv >= 0
  echo div_ratio_failed supply
  quit 1
end
let idiv = -idiv
echo div_supply_current $&idiv
quit 0
.endc
.end
