* behavioural stand-in: vmid only; the current gates are tied off
.subckt bias iunit iamp vmid vdd vss
evmid vmid vss vdd vss 0.4583
runit iunit vss 1e6
ramp iamp vss 1e6
.ends bias
