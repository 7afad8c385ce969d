current_design clkctl

# CLK 100 MHz
create_clock -name CLK -period 10.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# RST_N and SPD are asynchronous to CLK and each enters its own two-flop synchroniser
set_false_path -from [get_ports {RST_N SPD}]

# Outputs reach the level shifters within the period in which they were clocked
set_output_delay 0.0 -clock CLK [all_outputs]

# Bench edges of 100 ps, and the level shifters' inputs as loads
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
