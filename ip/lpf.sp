.subckt lpf vctrl vss

* r = 9.1 kohm, w = 1u in four legs, short enough that f_c stays below 2.8 mhz at ff_cold
xr vctrl mid vss rppd w=1u l=7.825u b=3

* c1 = 32 pF, four 73 um squares of 8 pF
xc1a mid vss cap_cmim w=73u l=73u
xc1b mid vss cap_cmim w=73u l=73u
xc1c mid vss cap_cmim w=73u l=73u
xc1d mid vss cap_cmim w=73u l=73u

* c2 = 2 pF, one 36.5 um square
xc2 vctrl vss cap_cmim w=36.5u l=36.5u
.ends
