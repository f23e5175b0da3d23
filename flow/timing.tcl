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
