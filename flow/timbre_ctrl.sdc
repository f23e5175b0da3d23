# timbre_ctrl timing constraints
# Times in ps and loads in fF, the units of the ASAP7 Liberty.
# Port budgets count from the registers' mean clock arrival once the tree is
# built (::clock_tree_built 1), and from the ideal clock before it.

source /opt/signoff/sdc.tcl

# Reference clock from ref_buf, 250 MHz
# flow/config.mk gives synthesis this period, the only one abc maps to.
create_clock -name ref_clk -period 4000 [get_ports clk]

# Prescaler output, N/4 rising edges a reference cycle
# Its registers change only while the oscillator runs near the target: in
# tracking, in HOLD while the solved preset crosses, and in the first
# prescaler edges of SETTLE after a restart, at range 0's mid code. In every
# other state the word into them stays at its reset value, so they hold still
# at any prescaler rate. The period is 1.2 times the prescaler at 4 GHz; the
# fastest rate the sequence visits (8.3 GHz over 4, 480 ps) can't be met by
# the dither's add and clamp, and this one needs the kit's LVT cells.
# flow/power.tcl sets ::prescaler_period to 1000 ps, the prescaler at 4 GHz.
if {![info exists ::prescaler_period]} { set ::prescaler_period 833 }
create_clock -name prescaler_clk -period $::prescaler_period [get_ports prescaler]

# Allow for reference and oscillator jitter
set_clock_uncertainty -setup 20 [get_clocks {ref_clk prescaler_clk}]
set_clock_uncertainty -hold 10 [get_clocks {ref_clk prescaler_clk}]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs like a kit buffer and load the outputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]

set outside [at_mean_arrival ref_clk]
set host_inputs [get_ports {address[*] write_data[*] write_enable read_enable}]
set host_outputs [get_ports {read_data[*] locked alarm count_step[*]}]
set analog_outputs [get_ports {r[*] c[*] p hold_n div_sel}]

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

# Dither word from the reference domain into the prescaler domain
# The word changes at most once a reference cycle and is read one prescaler
# period after its toggle is seen, so each path gets one prescaler period,
# less the capturing register's setup, from the launching clock pin.
set_max_delay $::prescaler_period -ignore_clock_latency \
    -from [get_clocks ref_clk] -to [all_registers -clock prescaler_clk -data_pins]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks prescaler_clk]

# Reset into the prescaler domain, not timed
# hold_n resets low and rises a reference cycle after the release at the
# earliest (in SETTLE, or in HOLD in manual mode), so the prescaler has no
# edges when reset_n rises, and recovery and removal can't fail.
set_false_path -from [get_clocks ref_clk] -to [all_registers -clock prescaler_clk -async_pins]

# Fine thermometer to the fine bank
# The logic's part of the dither delay, from the prescaler port to f, is
# held to half a prescaler period, so that each code stands at the bank for
# at least half of its count at the timed rate.
set_output_delay -clock prescaler_clk -max [expr {$::prescaler_period / 2.0}] [get_ports {f[*]}]
set_output_delay -clock prescaler_clk -min 0 [get_ports {f[*]}]

# Detector decision straight to the p bank
# The model gives p 150 ps from the reference edge to the bank. Of these,
# the logic takes 80 ps from early to p, port buffers included, and the
# detector's clock to output (up to 54 ps at ss_hot) and the p bank's switch
# the other 70. A virtual clock carries the bound, since a max delay from the
# port would add the input delay that the falling-edge sample uses.
create_clock -name detector_clk -period 4000
set_input_delay -clock detector_clk 0 -add_delay [get_ports early]
set_output_delay -clock detector_clk 0 -add_delay [get_ports p]
set_max_delay 80 -from [get_clocks detector_clk] -to [get_clocks detector_clk]
set_false_path -from [get_clocks detector_clk] -to [get_clocks {ref_clk prescaler_clk}]
set_false_path -from [get_clocks {ref_clk prescaler_clk}] -to [get_clocks detector_clk]
set_false_path -hold -from [get_clocks detector_clk]
