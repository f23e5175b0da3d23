# Clock tree of timbre_ctrl after clock tree synthesis
# Run by the flow's 'make run' with TIMBRE_CORNER set to slow, fast or typical,
# once the cts target has built 4_cts.odb. Reports with placement parasitics
# the tree's latency, early_sample's clock path, early to p, the clock pin
# arrival of the other ref_clk registers, and each net from the clk port to
# early_sample's clock pin with its wire and pin loads. The settling run's
# clock tree stand-in (bench/decks/logic_edge.sp) takes its loads from it.

source $::env(PLATFORM_TCL)
set corner $::env(TIMBRE_CORNER)
if {$corner ni {slow fast typical}} { error "TIMBRE_CORNER is $corner, not slow, fast or typical" }

# Read the tree with the corner's libraries
if {$corner eq "typical"} {
    set libraries $::env(TC_NLDM_LIB_FILES)
} else {
    set libraries $::env([string toupper $corner]_LIB_FILES)
}
foreach library $libraries { read_liberty $library }
read_db $::env(RESULTS_DIR)/4_cts.odb

# Read the constraints as the flow reads them after the tree
set ::clock_tree_built 1
source $::env(TIMBRE_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
estimate_parasitics -placement
set_propagated_clock [all_clocks]
puts "tree: $corner corner"

# Find early_sample, the register that early drives
set registers {}
foreach cell [all_registers -cells] { lappend registers [get_full_name $cell] }
set sample {}
set sample_data {}
foreach pin [get_pins -of_objects [get_nets early] -filter "direction==input"] {
    set cell [get_cells -of_objects $pin]
    if {[get_full_name $cell] in $registers} {
        lappend sample $cell
        lappend sample_data $pin
    }
}
if {[llength $sample] != 1} { error "tree: early drives [llength $sample] registers, one expected" }
set sample_clock [get_pins -of_objects $sample -filter "is_clock==1"]
puts "tree: early_sample is [get_full_name $sample]"

# Report the tree's latency and early_sample's paths
report_clock_latency -clock ref_clk -digits 1
report_checks -to $sample_data -path_delay min_max -format full_clock_expanded -fields {cap fanout slew} -digits 1
report_checks -from [get_ports early] -to [get_ports p] -format full -fields {cap fanout slew} -digits 1

# Summarise the clock pin arrival of the other ref_clk registers, in ps
# early_sample takes the falling edge, half a period later, so it stays out.
set total 0.0
set count 0
set low 1e9
set high -1e9
foreach pin [get_pins -of_objects [all_registers -clock ref_clk] -filter "is_clock==1"] {
    if {[get_full_name $pin] eq [get_full_name $sample_clock]} { continue }
    set arrival [get_property $pin arrival_max_rise]
    if {$arrival eq ""} { continue }
    set total [expr {$total + $arrival}]
    incr count
    set low [expr {min($low, $arrival)}]
    set high [expr {max($high, $arrival)}]
}
if {!$count} { error "tree: no ref_clk register clock pin has an arrival" }
puts [format "tree: %d other ref_clk register clock pins, rise arrival mean %.1f min %.1f max %.1f ps" \
    $count [expr {$total / $count}] $low $high]

# Walk from early_sample's clock pin back to the clk port
# Each stage of the tree is a buffer or an inverter with one input, so the
# walk follows the driver of each net to its input until the net holds a port.
set pin $sample_clock
set nets {}
for {set level 0} {$level < 16} {incr level} {
    set net [get_nets -of_objects $pin]
    set nets [linsert $nets 0 $net]
    if {[llength [get_ports -quiet -of_objects $net]]} { break }
    set driver [get_pins -of_objects $net -filter "direction==output"]
    if {[llength $driver] != 1} { error "tree: [get_full_name $net] has [llength $driver] drivers" }
    set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction==input"]
    if {[llength $inputs] != 1} { error "tree: [get_full_name $driver] has [llength $inputs] inputs" }
    set pin $inputs
}
if {![llength [get_ports -quiet -of_objects [lindex $nets 0]]]} { error "tree: the walk found no clock port" }

# Report each net of the path, the port's first
foreach net $nets {
    puts "== [get_full_name $net]"
    report_net -digits 3 [get_full_name $net]
}

# Report the detector's nets
report_net -digits 3 early
report_net -digits 3 p
puts "tree: done"
