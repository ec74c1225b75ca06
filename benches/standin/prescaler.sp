* behavioural stand-in: passes the clock on, so the counter stand-in divides by N
.subckt prescaler clk mc pre_out vdd vss
bout pre_out vss v=v(clk)
rmc mc vss 1e6
.ends prescaler
