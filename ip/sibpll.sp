.subckt sibpll ref band0 band1 band2 swallow0 swallow1 swallow2 cp_en preset div_rst vctrl fdiv clk_en clk_out vdd vss
xbias iunit iamp vmid vrf vdd vss bias
xpfd ref fdiv up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp_ref iamp cp_en preset vmid vctrl vdd vss cp
xlpf vctrl vss lpf
xvco vctrl band0 band1 band2 iunit iamp icp_ref vco_out vdd vss vco
xdiv vco_out swallow0 swallow1 swallow2 div_rst fdiv vdd vss divider
xout vco_out clk_en clk_out vdd vss outbuf
.ends sibpll
