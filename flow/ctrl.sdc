current_design ctrl

# clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
# band 7 with vctrl at vdd reaches 1.818 GHz at ff_cold (oscillator bench in the model bench),
# so fdiv never runs faster than 1.818 GHz / 16, a period of 8.80 ns; 8.60 ns leaves 2 % for
# the oscillator's spread between runs
create_clock -name fdiv -period 8.60 [get_ports fdiv]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set analog_outputs [get_ports {band[*] swallow[*] cp_en preset div_rst lock lol}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $register_inputs [get_ports rst_n]]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# the register interface launches from ref_clk and samples reg_rdata on the next edge, with
# 40% of the reference period on its side of each path
set_input_delay -clock ref_clk -max 8.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 8.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*]}]

# the analog blocks take these as levels and are given half a reference period
set_output_delay -clock ref_clk -max 10.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# clk_en feeds the output clock gate, whose latch takes it at any phase of the oscillator;
# half a divided period brings it there within the divided cycle that launched it
set_output_delay -clock fdiv -max 4.30 [get_ports clk_en]
set_output_delay -clock fdiv -min 0.0 [get_ports clk_en]

# rst_n asserts at any time and is released through a two-flip-flop synchroniser in each
# domain, so it has no hold check, only a bound that brings its release to both
# synchronisers within one divided period
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay 8.60 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the Gray count crosses from fdiv into ref_clk and lock crosses into the fdiv domain as the
# enable's clear; both are asynchronous and resolved by two flip-flops, so hold is not
# checked and the delay is bounded by one divided period, which keeps the Gray bits' skew
# below one count
set_max_delay 8.60 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref_clk]
set_max_delay 8.60 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fdiv]
