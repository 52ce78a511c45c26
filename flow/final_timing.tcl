source [file join [file dirname [info script]] figures.tcl]

set results $::env(RESULTS_DIR)

# FINAL DESIGN AT BOTH CORNERS
read_db $results/6_final.odb
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

# The SDC sets port loads, which OpenSTA times wrongly until the parasitics are read once more.
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(DEMTRA_SDC)
read_spef $results/6_final.spef

# SLACK
foreach side {max min} {
    set slacks {}
    foreach corner $::env(CORNERS) {
        dict set slacks $corner [sta::worst_slack -$side -scene $corner]
        puts [format "%s %s slack %.3f ns" $corner $side [dict get $slacks $corner]]
    }
    set worst($side) [demtra::flow::worst_slack $slacks]
}
report_checks -path_delay min_max -format full_clock

# ROUTING
set handle [open $::env(LOG_DIR)/5_2_route.log r]
set violations [demtra::flow::route_violations [read $handle]]
close $handle

# FIGURES
set handle [open $::env(WORK_HOME)/figures.txt w]
puts $handle [format "setup_slack_ns = %.3f" $worst(max)]
puts $handle [format "hold_slack_ns = %.3f" $worst(min)]
puts $handle "route_violations = $violations"
close $handle
