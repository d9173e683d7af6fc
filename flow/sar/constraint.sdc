# bunting_sar timing constraints

current_design bunting_sar

# Calibration clock from the bench
create_clock -name clk -period 1000 [get_ports clk]
# Bench jitter bears on setup only; the routed tree's skew is timed for hold
set_clock_uncertainty -setup 1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 1 [get_clocks clk]

# Bench and comparator inputs
set inputs [get_ports {rst_n cmp}]
set_input_delay -max 200 -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_input_transition 1 [all_inputs]

# Switch and DAC loads
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
