# Routed design reader for the flow's scripts
# Sourced by flow/timing.tcl and flow/power.tcl after PLATFORM_TCL.

# Read the routed design with one corner's libraries
# The SDC's loads change the parasitic networks, so the SPEF is read again
# once the constraints are in. The SDC is sourced at global level, as the
# flow itself sources it.
proc read_routed {libraries} {
    foreach lib $libraries { read_liberty $lib }
    read_db $::env(RESULTS_DIR)/6_final.odb
    set spef $::env(RESULTS_DIR)/6_final.spef
    read_spef $spef
    set ::clock_tree_built 1
    uplevel #0 [list source $::env(TIMBRE_SDC)]
    read_spef $spef
}
