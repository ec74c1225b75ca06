divider ratio and delay at 0.9 GHz with the swallow value stepped from 0 to 4

Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* 0.9 GHz clock through a kit buffer
Vclk clk_src 0 pulse(0 {vdd} 0.3n 20p 20p 535.6p 1.1111n)
Xclk clk clk_src vdd 0 sg13g2_buf_4

* rst released at 3 ns, then S = 1, 2, 3, 4 from 58, 114, 173.5 and 236.5 ns
* Each step leaves room for two divided periods at the old value and one at the new, because
* the counter takes up a new value only at the terminal count after it has sampled it.
* the sources are inverted because the kit inverters drive the pins
Vrst rst_src 0 pwl(0 0 3n 0 3.05n {vdd})
Vs0 s0_src 0 pwl(0 {vdd} 58n {vdd} 58.05n 0 114n 0 114.05n {vdd} 173.5n {vdd} 173.55n 0 236.5n 0 236.55n {vdd})
Vs1 s1_src 0 pwl(0 {vdd} 114n {vdd} 114.05n 0 236.5n 0 236.55n {vdd})
Vs2 s2_src 0 pwl(0 {vdd} 236.5n {vdd} 236.55n 0)
Xrst rst rst_src vdd 0 sg13g2_inv_1
Xs0 s0 s0_src vdd 0 sg13g2_inv_1
Xs1 s1 s1_src vdd 0 sg13g2_inv_1
Xs2 s2 s2_src vdd 0 sg13g2_inv_1

Xdut clk s0 s1 s2 rst fdiv vdd_div 0 divider

* next stages: the output buffer's input gates on clk, and on fdiv the pfd clock gates
* and the logic's input
XPob vdd clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNob 0 clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPg vdd fdiv vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNg 0 fdiv 0 0 sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u
Clogic fdiv 0 5f

* The divider is dynamic logic, and with clk low the operating point leaves its stored nodes
* to leakage, which at ss and -40 C is too small to settle them. They start as rst leaves them
* with clk low: the prescaler in state 001, the count at 00 and the retimed swallow bits
* (inverted) at the swallow inputs' starting value of 0.
.ic v(xdut.xprescaler.p)=0 v(xdut.pre_out)=0 v(xdut.xprescaler.r)={vdd}
.ic v(xdut.xcounter.u)=0 v(xdut.xcounter.v)=0
.ic v(xdut.xcounter.ns0)={vdd} v(xdut.xcounter.ns1)={vdd} v(xdut.xcounter.ns2)={vdd}
.ic v(xdut.xcounter.ps0)=0 v(xdut.xcounter.ps1)=0 v(xdut.xcounter.ps2)=0

.options method=trap
.control
set num_threads=1
tran 5p 303n 0 25p
let fin = 0.9e9
let tper = 1/fin
let vh = v(vdd)[0]/2
let starts = vector(5)
let starts[0] = 3n
let starts[1] = 58n
let starts[2] = 114n
let starts[3] = 173.5n
let starts[4] = 236.5n
let k = 0
while k < 5
  let ts = starts[k]
  let t2 = -1
  let t3 = -1
  meas tran t2 when v(fdiv)=$&vh rise=2 td=$&ts
  meas tran t3 when v(fdiv)=$&vh rise=3 td=$&ts
  if t3 < 0
    echo div_ratio_failed $&k
    quit 1
  end
  let ratio = (t3 - t2)*fin
  echo div_ratio $&k $&ratio

  * delay from the clock edge that launched the divided edge
  let tb = t2 - tper
  let tc = -1
  meas tran tc when v(clk)=$&vh rise=1 td=$&tb
  if tc < 0
    echo div_ratio_failed delay $&k
    quit 1
  end
  let dly = t2 - tc
  echo div_delay $&k $&dly
  let k = k + 1
end

let idiv = 1
meas tran idiv avg i(Vdiv) from=3n to=303n
if idiv >= 0
  echo div_ratio_failed supply
  quit 1
end
let idiv = -idiv
echo div_supply_current $&idiv
quit 0
.endc
.end
