current_design wta_readout

# CLOCK
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# OUTPUTS
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# win comes from the analog outputs, unrelated to clk, and enters the
# synchroniser directly. pd, rst_n and settle_count are static while the logic
# runs. Each keeps a 20 ns bound so that the bits of a word reach their
# registers together, and has no hold check.
set asynchronous [get_ports {win[*] pd rst_n settle_count[*]}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 20.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
