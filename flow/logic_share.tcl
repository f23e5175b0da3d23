# Logic's share of the model's delays
# Run by the flow's 'make run' with TIMBRE_CORNER set to slow, fast or
# typical, on a finished flow folder. It reports the paths whose arrival the
# blocks bench adds to the analog blocks' delays (bench/blocks.py,
# FLOW_DELAYS): ref_clk to the code and hold ports, early and the prescaler
# clock to p and f, and the dither's hand-over into its first synchroniser.

source $::env(PLATFORM_TCL)
set corner $::env(TIMBRE_CORNER)
set libraries [dict create slow SLOW_LIB_FILES fast FAST_LIB_FILES typical TC_NLDM_LIB_FILES]
if {![dict exists $libraries $corner]} { error "TIMBRE_CORNER is $corner, not slow, fast or typical" }

# Read the routed design with the corner's libraries
source [file join [file dirname [info script]] read_routed.tcl]
read_routed $::env([dict get $libraries $corner])
puts "logic share: $corner corner"

# Report the reference domain's outputs
foreach port {c[0] c[5] r[0] r[1] hold_n p} {
    report_checks -path_delay max -from [get_clocks ref_clk] -to [get_ports $port] \
        -format full_clock_expanded -digits 1 -fields {cap slew}
}

# Report early to p and the prescaler clock to f
report_checks -path_delay max -from [get_clocks detector_clk] -to [get_ports p] \
    -format full_clock_expanded -digits 1 -fields {cap slew}
report_checks -path_delay max -from [get_clocks prescaler_clk] -to [get_ports {f[*]}] \
    -format full_clock_expanded -digits 1 -fields {cap slew}

# Report the hand-over into the first synchroniser
foreach flop [get_cells -hierarchical *sync1*] {
    puts "sync cell [get_full_name $flop] [get_property $flop ref_name]"
    set data [get_pins -of_objects $flop -filter "direction == input && name != CLK"]
    report_checks -path_delay max -from [get_clocks ref_clk] -to $data -format full_clock_expanded -digits 1 \
        -unconstrained
}
report_clock_latency -clock prescaler_clk
