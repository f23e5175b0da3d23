# timbre_ctrl timing constraints
# Times in ps and loads in fF, the units of the ASAP7 Liberty.
# Port budgets count from the registers' mean clock arrival once the tree is
# built (::clock_tree_built 1), and from the ideal clock before it.

source /opt/signoff/sdc.tcl

# Reference clock from ref_buf, 250 MHz
create_clock -name ref_clk -period 4000 [get_ports clk]

# Allow for reference jitter
set_clock_uncertainty -setup 20 [get_clocks ref_clk]
set_clock_uncertainty -hold 10 [get_clocks ref_clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs like a kit buffer and load the outputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]

set outside [at_mean_arrival ref_clk]
set host_inputs [get_ports {address[*] write_data[*] write_enable read_enable}]
set host_outputs [get_ports {read_data[*] locked alarm count_step[*]}]
set analog_outputs [get_ports {r[*] c[*] f[*] p hold_n div_sel}]

# Host registers in the reference domain, a quarter period each way
set_input_delay {*}$outside -max 1000 $host_inputs
set_input_delay {*}$outside -min 50 $host_inputs
set_output_delay {*}$outside -max 1000 $host_outputs
set_output_delay {*}$outside -min 0 $host_outputs

# Detector decision, launched on the rising edge and sampled on the falling edge
# The 1000 ps holds the detector's clock to output and half of its time to
# resolve a metastable decision.
set_input_delay {*}$outside -max 1000 [get_ports early]
set_input_delay {*}$outside -min 50 [get_ports early]

# Codes and controls to the oscillator banks and the dividers
# The banks and the held dividers take the last quarter period to settle.
set_output_delay {*}$outside -max 1000 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# Front-end Gray count, asynchronous, into a two-flop synchroniser
# The bound keeps the four bits' skew well under one prescaler period (1 ns).
set_input_delay {*}$outside 0 [get_ports {g[*]}]
set_max_delay 500 -ignore_clock_latency -from [get_ports {g[*]}]
set_false_path -hold -from [get_ports {g[*]}]

# Asynchronous reset, released through a two-flop synchroniser
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 500 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
