# Power of the routed timbre_ctrl at the typical corner
# Run by the flow's 'make run' with TIMBRE_ACTIVITY_TCL and TIMBRE_POWER_JSON set.

source $::env(PLATFORM_TCL)

# Read the routed design with the typical libraries
# The prescaler runs at 1 GHz with the PLL at 4 GHz.
set ::prescaler_period 1000
source [file join [file dirname [info script]] read_routed.tcl]
read_routed $::env(TC_NLDM_LIB_FILES)

# Set the activity measured in lock
# The file sets register_activity and input_activity, dicts of RTL names to
# {transitions-per-ps duty}. Densities, since OpenSTA scales an -activity by
# the fastest clock's period whatever -clock says. Yosys names each register
# after its RTL bit, such as 'filter.integrator[3]$_DFF_PN0_'. The kit's
# registers drive QN, so the duty is the share of cycles with Q low.
source $::env(TIMBRE_ACTIVITY_TCL)
set matched 0
set unmatched {}
foreach inst [all_registers -cells] {
    set name [string map {\\ ""} [get_full_name $inst]]
    if {![regexp {^(.+)\$_[A-Z0-9]+(?:_[A-Z0-9]+)*_$} $name -> register]
        || ![dict exists $register_activity $register]} {
        lappend unmatched $name
        continue
    }
    lassign [dict get $register_activity $register] activity duty
    set output [get_pins -of_objects $inst -filter "direction == output"]
    if {[llength $output] != 1 || [get_property [lindex $output 0] lib_pin_name] ne "QN"} {
        lappend unmatched $name
        continue
    }
    set_power_activity -pins $output -density $activity -duty [expr {1.0 - $duty}]
    incr matched
}
# Hold the host's inputs still, as in lock
set_power_activity -input -density 0
dict for {port values} $input_activity {
    lassign $values activity duty
    set_power_activity -input_ports [get_ports $port] -density $activity -duty $duty
}
puts "figure: registers_matched = $matched"
puts "figure: registers_unmatched = [llength $unmatched]"
foreach name $unmatched { puts "unmatched register: $name" }

# Report
report_power
report_power -format json -digits 5 > $::env(TIMBRE_POWER_JSON)
puts "figure: power_done = 1"
