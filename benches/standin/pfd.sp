* behavioural stand-in: two XSPICE flip-flops reset through a 200 ps delay
.subckt pfd ref fdiv up upb dn dnb vdd vss
aclocks [ref fdiv] [refd fdivd] inbridge
ahigh one pullup
alow zero pulldown
aup one refd zero reset upd upbd flop
adn one fdivd zero reset dnd dnbd flop
aboth [upd dnd] both and
adelay both reset delay
aout [upd upbd dnd dnbd] [up upb dn dnb] outbridge
.model inbridge adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model outbridge dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model pullup d_pullup
.model pulldown d_pulldown
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model delay d_buffer(rise_delay=200p fall_delay=1p)
.ends pfd
