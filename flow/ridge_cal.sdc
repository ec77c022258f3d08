# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set inputs [get_ports {rst_n decision[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.03 $outputs

# SENSE LATCH DECISIONS
# Q settles between 0.5 ns (ff_hot) and 1.3 ns (ss_cold) after the rising edge and is sampled at the next.
set_input_delay -clock clk -max 2.0 [get_ports {decision[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {decision[*]}]

# CODES AND STATUS
# All leave on the falling edge. CAL must be through the read decoder's latch, which closes at
# the CLK rise. The codes must reach the trim drivers by the rise, and the SAE chain's delay
# then leaves the bank time to settle before the latch fires.
set_output_delay -clock clk -max 0.3 [get_ports {cal cal_done}]
set_output_delay -clock clk -max 0.0 [get_ports {trim[*]}]
set_output_delay -clock clk -min 0.0 $outputs

# RESET
# RST_N is released with no relation to CLK. The synchroniser takes the release, and no other flop
# sees its D change across it, so only a bound on the delay is kept.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
