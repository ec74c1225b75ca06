* behavioural stand-in: XSPICE divider by N = 16 + swallow, from the corner's parameter
.subckt counter pre_out swallow0 swallow1 swallow2 rst mc fdiv vdd vss
aclock [pre_out] [clockd] inbridge
adivide clockd fdivd divide
aout [fdivd] [fdiv] outbridge
bmc mc vss v=0
.model inbridge adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model outbridge dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model divide d_fdiv(div_factor={16+swallow} high_cycles={8+swallow} i_count=0 rise_delay=1p fall_delay=1p)
.ends counter
