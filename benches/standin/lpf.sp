* behavioural stand-in: R = 9.1 kohm, C1 = 32 pF, C2 = 2 pF, ideal
.subckt lpf vctrl vss
rzero vctrl mid 9.1e3
cone mid vss 32p
ctwo vctrl vss 2p
.ends lpf
