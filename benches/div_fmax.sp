divider maximum input frequency at S = 4 and S = 0

Vdd vdd 0 {vdd}

* clock phase in cycles: 30 cycles at 1.0 GHz, then 42 cycles at each of 1.0, 1.2 ... 3.0 GHz
Vph phase 0 pwl(0n 0 30n 30 72n 72 107n 114 137n 156 163.25n 198
+ 186.583n 240 207.583n 282 226.674n 324 244.174n 366 260.328n 408 275.328n 450
+ 289.328n 492 299.328n 522)
Bclk clk_src 0 v = vdd/2*(1 + tanh(5*sin(6.283185307*v(phase))))
Xclk clk clk_src vdd 0 sg13g2_buf_4

Vrst rst_src 0 pwl(0 0 8n 0 8.05n {vdd})
Xrst rst rst_src vdd 0 sg13g2_inv_1
Vhigh high_src 0 0
Vlow low_src 0 {vdd}
Xhigh high high_src vdd 0 sg13g2_inv_1
Xlow low low_src vdd 0 sg13g2_inv_1

Xdiv4 clk low low high rst fdiv4 vdd 0 divider
Xdiv0 clk low low low rst fdiv0 vdd 0 divider

* next stages
Xob clk clk_out vdd 0 outbuf
Cob clk_out 0 200f
Xload4 fdiv4_load fdiv4 vdd 0 sg13g2_inv_1
Xload0 fdiv0_load fdiv0 vdd 0 sg13g2_inv_1

.options method=trap
.control
set num_threads=1
tran 5p 299n 0 20p
let vh = v(vdd)[0]/2
let ts = 30n
let k = 0
while k < 11
  let f = 1e9 + k*2e8
  let te = ts + 42/f

  let ok = 1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t1 when v(fdiv4)=$&vh rise=1 td=$&ts
  meas tran t2 when v(fdiv4)=$&vh rise=2 td=$&ts
  meas tran t3 when v(fdiv4)=$&vh rise=3 td=$&ts
  if t2 < 0
    let ok = 0
  end
  if t2 > te
    let ok = 0
  end
  if ok > 0
    meas tran p1 find v(phase) at=$&t1
    meas tran p2 find v(phase) at=$&t2
    if abs(p2 - p1 - 20) > 0.25
      let ok = 0
    end
    if t3 > 0
      if t3 < te
        meas tran p3 find v(phase) at=$&t3
        if abs(p3 - p2 - 20) > 0.25
          let ok = 0
        end
      end
    end
  end
  echo div_fmax_point $&f 4 $&ok

  let ok = 1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t1 when v(fdiv0)=$&vh rise=1 td=$&ts
  meas tran t2 when v(fdiv0)=$&vh rise=2 td=$&ts
  meas tran t3 when v(fdiv0)=$&vh rise=3 td=$&ts
  if t2 < 0
    let ok = 0
  end
  if t2 > te
    let ok = 0
  end
  if ok > 0
    meas tran p1 find v(phase) at=$&t1
    meas tran p2 find v(phase) at=$&t2
    if abs(p2 - p1 - 16) > 0.25
      let ok = 0
    end
    if t3 > 0
      if t3 < te
        meas tran p3 find v(phase) at=$&t3
        if abs(p3 - p2 - 16) > 0.25
          let ok = 0
        end
      end
    end
  end
  echo div_fmax_point $&f 0 $&ok

  let ts = te
  let k = k + 1
end
quit 0
.endc
.end
