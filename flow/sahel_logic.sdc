# sahel_logic timing

source /opt/signoff/sdc.tcl

# 10 MHz clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
# Kit buffers drive every input and take every output, as in the channel.
set inputs [get_ports {cmp pk read rreq rst_n}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# Derates for the spread of the kit's libraries
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the registers' mean clock arrival
# CMP leaves the comparator's latch within 10 ns of the falling edge, so it
# gets 60 ns. The other inputs and every output get a fifth of the period.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 60 [get_ports cmp]
set_input_delay {*}$outside -max 20 [get_ports {pk read rreq rst_n}]
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 20 $outputs
set_output_delay {*}$outside -min 0 $outputs
