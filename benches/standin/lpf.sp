* behavioural stand-in: the plan's ideal filter values
.subckt lpf vctrl vss
rzero vctrl mid 10e3
cone mid vss 32p
ctwo vctrl vss 2p
.ends lpf
