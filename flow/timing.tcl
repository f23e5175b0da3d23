# Timing, area and cells of the routed timbre_ctrl at one corner
# Run by the flow's 'make run' with TIMBRE_CORNER set to slow or fast.

source $::env(PLATFORM_TCL)
set corner $::env(TIMBRE_CORNER)
if {$corner ni {slow fast}} { error "TIMBRE_CORNER is $corner, not slow or fast" }

# Read the routed design with the corner's libraries
source [file join [file dirname [info script]] read_routed.tcl]
read_routed $::env([string toupper $corner]_LIB_FILES)

# Report the setup and hold slack, in ps
puts "timing: $corner corner"
puts "figure: setup_slack_ps = [format %.2f [worst_slack -max]]"
puts "figure: hold_slack_ps = [format %.2f [worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1

# Find the worst path of a selection, or stop when there is none
# Returns {slack arrival}, read at once: a later search frees the path ends.
proc worst_path {side args} {
    set ends [find_timing_paths -path_delay $side {*}$args -sort_by_slack -group_path_count 1 -endpoint_path_count 1]
    if {![llength $ends]} { error "timing: no $side path $args" }
    set worst {}
    foreach end $ends {
        set slack [get_property $end slack]
        if {![llength $worst] || $slack < [lindex $worst 0]} {
            set arrival [get_property [lindex [get_property $end points] end] arrival]
            set worst [list $slack $arrival]
        }
    }
    return $worst
}

# Report the prescaler domain, in ps
set prescaler [get_clocks prescaler_clk]
lassign [worst_path max -from $prescaler -to $prescaler] setup
lassign [worst_path min -from $prescaler -to $prescaler] hold
puts "figure: prescaler_setup_slack_ps = [format %.2f $setup]"
puts "figure: prescaler_hold_slack_ps = [format %.2f $hold]"
report_checks -path_delay max -from $prescaler -to $prescaler -format full_clock_expanded -digits 1
report_checks -path_delay min -from $prescaler -to $prescaler -format full_clock_expanded -digits 1

# Report the dither word's crossing
lassign [worst_path max -from [get_clocks ref_clk] -to [all_registers -clock prescaler_clk -data_pins]] crossing
puts "figure: crossing_slack_ps = [format %.2f $crossing]"
report_checks -path_delay max -from [get_clocks ref_clk] -to [all_registers -clock prescaler_clk -data_pins] \
    -format full_clock_expanded -digits 1

# Report the fine code's delay from the prescaler port
# The clock starts at the port with no latency, so the arrival at f is the
# tree, the register and the decoder.
lassign [worst_path max -from $prescaler -to [get_ports {f[*]}]] slack dither
puts "figure: prescaler_to_f_ps = [format %.2f $dither]"
report_checks -path_delay max -from $prescaler -to [get_ports {f[*]}] -format full_clock_expanded -digits 1

# Report the detector's path to p
# detector_clk is virtual and early's delay on it is 0, so the arrival at p
# is the logic's delay.
lassign [worst_path max -from [get_clocks detector_clk] -to [get_ports p]] slack direct
puts "figure: early_to_p_ps = [format %.2f $direct]"
puts "figure: early_to_p_slack_ps = [format %.2f $slack]"
report_checks -path_delay max -from [get_clocks detector_clk] -to [get_ports p] -format full_clock_expanded -digits 1

# Count the paths that the crossing's constraints leave to the clocks' edges
# None should exist: nothing of the prescaler domain reaches the reference
# domain, and only the word's registers feed the prescaler domain's data.
set other 0
foreach {from to} [list $prescaler [get_clocks ref_clk] [get_clocks ref_clk] [get_ports {f[*]}]] {
    foreach end [find_timing_paths -path_delay min_max -from $from -to $to -group_path_count 100] {
        puts "other crossing: [get_full_name [get_property $end startpoint]] to [get_full_name [get_property $end endpoint]]"
        incr other
    }
}
puts "figure: other_crossings = $other"

# List what the constraints leave out
check_setup -verbose

# Count the cells without fill, decap and tap cells
set block [ord::get_db_block]
set cells 0
set physical 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP} || [$master isFiller]} {
        incr physical
    } else {
        incr cells
    }
}
puts "figure: flow_cells = $cells"
puts "figure: physical_cells = $physical"

# Measure the core
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "figure: core_area_um2 = [format %.2f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
report_design_area
puts "figure: timing_done = 1"
