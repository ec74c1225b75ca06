divider top input frequency at every swallow value

Vdd vdd 0 {vdd}

* clock phase in cycles: 37 cycles at 2.0 GHz, then 44 cycles at 3.0 GHz, so each step
* holds a whole divided period at every swallow value that starts 1 ns into the step
Vph phase 0 pwl(0n 0 18.5n 37 33.1667n 81)
Bclk clk_src 0 v = vdd/2*(1 + tanh(5*sin(6.283185307*v(phase))))

Vrst rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
Xrst rst rst_src vdd 0 sg13g2_inv_1
Vhigh high_src 0 0
Vlow low_src 0 {vdd}
Xhigh high high_src vdd 0 sg13g2_inv_1
Xlow low low_src vdd 0 sg13g2_inv_1

* one divider for each swallow value, so mc toggles at S = 1, 2 and 3, each with its own
* clock buffer as the oscillator drives only one
Xclk0 clk0 clk_src vdd 0 sg13g2_buf_4
Xclk1 clk1 clk_src vdd 0 sg13g2_buf_4
Xclk2 clk2 clk_src vdd 0 sg13g2_buf_4
Xclk3 clk3 clk_src vdd 0 sg13g2_buf_4
Xclk4 clk4 clk_src vdd 0 sg13g2_buf_4
Xdiv0 clk0 low low low rst fdiv0 vdd 0 divider
Xdiv1 clk1 high low low rst fdiv1 vdd 0 divider
Xdiv2 clk2 low high low rst fdiv2 vdd 0 divider
Xdiv3 clk3 high high low rst fdiv3 vdd 0 divider
Xdiv4 clk4 low low high rst fdiv4 vdd 0 divider

* next stages: the output buffer's input gates on each clock, and on each fdiv the pfd
* clock gates and the logic's input
XPob0 vdd clk0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNob0 0 clk0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPob1 vdd clk1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNob1 0 clk1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPob2 vdd clk2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNob2 0 clk2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPob3 vdd clk3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNob3 0 clk3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPob4 vdd clk4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNob4 0 clk4 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPg0 vdd fdiv0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNg0 0 fdiv0 0 0 sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u
XPg1 vdd fdiv1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNg1 0 fdiv1 0 0 sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u
XPg2 vdd fdiv2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNg2 0 fdiv2 0 0 sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u
XPg3 vdd fdiv3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNg3 0 fdiv3 0 0 sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u
XPg4 vdd fdiv4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNg4 0 fdiv4 0 0 sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u
Clogic0 fdiv0 0 5f
Clogic1 fdiv1 0 5f
Clogic2 fdiv2 0 5f
Clogic3 fdiv3 0 5f
Clogic4 fdiv4 0 5f

* The dividers are dynamic logic, and with clk low the operating point leaves their stored
* nodes to leakage, which at ss and -40 C is too small to settle them (the operating point
* failed there). They start as rst leaves them with clk low, as in div_ratio: the prescaler in
* state 001, the count at 00 and the retimed swallow bits (inverted) at each divider's own S.
.ic v(xdiv0.xprescaler.p)=0 v(xdiv0.pre_out)=0 v(xdiv0.xprescaler.r)={vdd}
.ic v(xdiv0.xcounter.u)=0 v(xdiv0.xcounter.v)=0
.ic v(xdiv0.xcounter.ns0)={vdd} v(xdiv0.xcounter.ns1)={vdd} v(xdiv0.xcounter.ns2)={vdd}
.ic v(xdiv0.xcounter.ps0)=0 v(xdiv0.xcounter.ps1)=0 v(xdiv0.xcounter.ps2)=0
.ic v(xdiv1.xprescaler.p)=0 v(xdiv1.pre_out)=0 v(xdiv1.xprescaler.r)={vdd}
.ic v(xdiv1.xcounter.u)=0 v(xdiv1.xcounter.v)=0
.ic v(xdiv1.xcounter.ns0)=0 v(xdiv1.xcounter.ns1)={vdd} v(xdiv1.xcounter.ns2)={vdd}
.ic v(xdiv1.xcounter.ps0)={vdd} v(xdiv1.xcounter.ps1)=0 v(xdiv1.xcounter.ps2)=0
.ic v(xdiv2.xprescaler.p)=0 v(xdiv2.pre_out)=0 v(xdiv2.xprescaler.r)={vdd}
.ic v(xdiv2.xcounter.u)=0 v(xdiv2.xcounter.v)=0
.ic v(xdiv2.xcounter.ns0)={vdd} v(xdiv2.xcounter.ns1)=0 v(xdiv2.xcounter.ns2)={vdd}
.ic v(xdiv2.xcounter.ps0)=0 v(xdiv2.xcounter.ps1)={vdd} v(xdiv2.xcounter.ps2)=0
.ic v(xdiv3.xprescaler.p)=0 v(xdiv3.pre_out)=0 v(xdiv3.xprescaler.r)={vdd}
.ic v(xdiv3.xcounter.u)=0 v(xdiv3.xcounter.v)=0
.ic v(xdiv3.xcounter.ns0)=0 v(xdiv3.xcounter.ns1)=0 v(xdiv3.xcounter.ns2)={vdd}
.ic v(xdiv3.xcounter.ps0)={vdd} v(xdiv3.xcounter.ps1)={vdd} v(xdiv3.xcounter.ps2)=0
.ic v(xdiv4.xprescaler.p)=0 v(xdiv4.pre_out)=0 v(xdiv4.xprescaler.r)={vdd}
.ic v(xdiv4.xcounter.u)=0 v(xdiv4.xcounter.v)=0
.ic v(xdiv4.xcounter.ns0)={vdd} v(xdiv4.xcounter.ns1)={vdd} v(xdiv4.xcounter.ns2)=0
.ic v(xdiv4.xcounter.ps0)=0 v(xdiv4.xcounter.ps1)=0 v(xdiv4.xcounter.ps2)={vdd}

.options method=trap
.control
set num_threads=1
tran 5p 33.2n 0 20p
set wr_singlescale
set wr_vecnames
wrdata div_fmax.txt v(phase) v(fdiv0) v(fdiv1) v(fdiv2) v(fdiv3) v(fdiv4)
quit 0
.endc
.end
