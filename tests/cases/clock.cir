0.9 GHz clock and a 1 mA supply load for the measurement tests
.param period={1/0.9e9}
vclk clk 0 pulse(0 1.2 0 20p 20p {period/2-20p} {period})
vdd vdd 0 1.2
rload vdd 0 1.2k
.control
set wr_singlescale
set wr_vecnames
tran 20p 12n 0 20p
wrdata clock.txt v(clk) i(vdd)
.endc
.end
