* behavioural stand-in: R = 10 kohm, C1 = 32 pF, C2 = 2 pF, ideal
.subckt lpf vctrl vss
rzero vctrl mid 10e3
cone mid vss 32p
ctwo vctrl vss 2p
.ends lpf
