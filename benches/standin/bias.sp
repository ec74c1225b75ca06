* behavioural stand-in: vmid and the filtered reference vrf only, the bandgap core's 0.55 v, which does not follow vdd;
* the current gates are tied off
.subckt bias iunit iamp vmid vrf vdd vss
vmid vmid vss 0.55
vrf vrf vss 0.55
runit iunit vss 1e6
ramp iamp vss 1e6
.ends bias
