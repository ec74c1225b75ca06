output buffer into the clock tree root at 0.9 GHz

Vdd vdd 0 {vdd}
Vob vdd_ob 0 {vdd}

Vclk clk_src 0 pulse(0 {vdd} 0.5n 10p 10p 545.6p 1.1111n)
Xclk vco_out clk_src vdd 0 sg13g2_buf_1

* gate open, as lock leaves it
Xtie clk_en vdd 0 sg13g2_tiehi
Xdut vco_out clk_en clk_out vdd_ob 0 outbuf
Ctree clk_out 0 200f

.options method=trap
.control
set num_threads=1
tran 2p 12n 0 10p
let v1 = v(vdd)[0]*0.1
let v9 = v(vdd)[0]*0.9
let trise = -1
let tfall = -1
meas tran trise trig v(clk_out) val=$&v1 rise=5 targ v(clk_out) val=$&v9 rise=5
meas tran tfall trig v(clk_out) val=$&v9 fall=5 targ v(clk_out) val=$&v1 fall=5
if trise < 0
  echo outbuf_load_failed rise
  quit 1
end
if tfall < 0
  echo outbuf_load_failed fall
  quit 1
end
let iob = 1
meas tran iob avg i(Vob) from=2.7222n to=11.6111n
if iob >= 0
  echo outbuf_load_failed supply
  quit 1
end
let iob = -iob
echo outbuf_point $&trise $&tfall $&iob
let tin = -1
let tout = -1
meas tran tin when v(vco_out)=$&v9 rise=5
meas tran tout when v(clk_out)=$&v9 rise=5
let tdel = tout - tin
echo outbuf_delay $&tdel
quit 0
.endc
.end
