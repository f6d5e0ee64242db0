# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# The macro and the neighbouring blocks hang on the same tree, so budgets count from the
# registers' mean clock arrival once the tree is built.
source $::env(SIGNOFF_SDC_TCL)
set outside [at_mean_arrival clk]

set load_inputs [get_ports {load_ce load_we load_a[*] load_d[*]}]
set_input_delay {*}$outside -max 4.0 $load_inputs
set_input_delay {*}$outside -min 0.1 $load_inputs

# rst_n is timed as if released on this clock, which is stricter than the synchroniser needs.
set_input_delay {*}$outside -max 4.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]

# Read data leaves the macro at most 8 ns after its rising edge.
set_input_delay {*}$outside -max 8.0 [get_ports {mem_q[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {mem_q[*]}]

# Launched on the falling edge and sampled by the macro on the next rising edge. The macro's
# setup is at most 0.13 ns and its address hold 4.0 ns at slow silicon and 105 C, so 2 ns
# of setup and 4 ns of hold are asked for.
set memory_outputs [get_ports {mem_ce mem_we mem_a[*] mem_d[*]}]
set_output_delay {*}$outside -max 2.0 $memory_outputs
set_output_delay {*}$outside -min -4.0 $memory_outputs

set status_outputs [get_ports {done fail fail_addr[*]}]
set_output_delay {*}$outside -max 4.0 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs
