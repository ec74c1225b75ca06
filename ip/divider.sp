.subckt divider clk swallow0 swallow1 swallow2 rst fdiv vdd vss
Xprescaler clk mc pre_out vdd vss prescaler
Xcounter pre_out swallow0 swallow1 swallow2 rst mc fdiv vdd vss counter
.ends divider
