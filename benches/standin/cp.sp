* behavioural stand-in: icp_ref held 0.5 V below vdd, both currents copied from it
.subckt cp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd vss
vhold vdd icp_ref 0.5
bup 0 vctrl i=i(vhold)*0.25*(1+tanh(30*(v(up)-0.6)))*(1+tanh(30*(v(cp_en)-0.6)))
bdn vctrl 0 i=i(vhold)*0.25*(1+tanh(30*(v(dn)-0.6)))*(1+tanh(30*(v(cp_en)-0.6)))
bpreset vctrl vmid i=(v(vctrl)-v(vmid))/1e3*0.5*(1+tanh(30*(v(preset)-0.6)))
riamp iamp vss 1e6
.ends cp
