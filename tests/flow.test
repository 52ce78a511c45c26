package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] flow figures.tcl]

# A route log in the router's own words, with one pass for each count.
proc route_log {counts {completed 1}} {
    set text "\[INFO DRT-0194\] Start detail routing.\n"
    set pass 0
    foreach count $counts {
        append text "\[INFO DRT-0195\] Start ${pass}th optimization iteration.\n"
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
        append text "Total wire length = 1047 um.\n"
        incr pass
    }
    if {$completed} {
        append text "\n\[INFO DRT-0198\] Complete detail routing.\nTotal wire length = 1047 um.\n"
    }
    return $text
}

# WORST SLACK
test flow-slack-1 {the worst slack is the smaller one, slow corner worse} -body {
    demtra::flow::worst_slack {slow 0.25 fast 0.5}
} -result 0.25

test flow-slack-2 {the worst slack is the smaller one, fast corner worse} -body {
    demtra::flow::worst_slack {slow 0.5 fast 0.25}
} -result 0.25

test flow-slack-3 {a negative slack is worse than a positive one of greater size} -body {
    demtra::flow::worst_slack {slow 0.5 fast -0.25}
} -result -0.25

test flow-slack-4 {an unconstrained corner fails} -body {
    demtra::flow::worst_slack {slow 19.25 fast 1e+30}
} -returnCodes error -result {no constrained path at fast}

test flow-slack-5 {a garbled slack fails} -body {
    demtra::flow::worst_slack {slow 19.25 fast n/a}
} -returnCodes error -result {slack 'n/a' at fast is not a number}

test flow-slack-6 {a slack of NaN fails} -body {
    demtra::flow::worst_slack {slow NaN fast 0.5}
} -returnCodes error -result {slack 'NaN' at slow is not a number}

test flow-slack-7 {no corner fails} -body {
    demtra::flow::worst_slack {}
} -returnCodes error -result {no corner to take a slack from}

# ROUTING VIOLATIONS
test flow-route-1 {the last pass stands, not the first or the largest} -body {
    demtra::flow::route_violations [route_log {15 12 3}]
} -result 3

test flow-route-2 {a clean route gives zero} -body {
    demtra::flow::route_violations [route_log {15 12 6 0}]
} -result 0

test flow-route-3 {a routing pass after antenna repair replaces the earlier count} -body {
    demtra::flow::route_violations "[route_log {15 0}][route_log {2}]"
} -result 2

test flow-route-4 {a garbled count fails} -body {
    demtra::flow::route_violations [route_log {15 1x}]
} -returnCodes error -result {violation count '1x.' is not a number}

test flow-route-5 {a log without a count fails} -body {
    demtra::flow::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result {no violation count in the route log}

test flow-route-6 {a log cut off before routing completes fails} -body {
    demtra::flow::route_violations [route_log {15 0} 0]
} -returnCodes error -result {the route log ends before detailed routing completes}

# CONSTRAINTS AGAINST THE RTL
# Every input but the clock is asynchronous, and every output has its budget and load. A bus is
# constrained as NAME[*].
set flow_root [file dirname [file dirname [file normalize [info script]]]]

proc contents {path} {
    set handle [open [file join $::flow_root $path]]
    set text [read $handle]
    close $handle
    return $text
}

proc ports {direction} {
    set pattern [format {^\s*%s\s+logic\s+(?:\[[^\]]*\]\s+)?(\w+)} $direction]
    set names {}
    foreach {match name} [regexp -all -inline -line $pattern [contents rtl/demtra_logic.sv]] {
        lappend names $name
    }
    lsort $names
}

proc constrained {name} {
    set pattern [format {^set %s \[get_ports \{([^\}]*)\}\]} $name]
    if {![regexp -line $pattern [contents flow/demtra_logic.sdc] -> list]} {
        error "the constraints set no $name"
    }
    lsort [string map {{[*]} {}} $list]
}

# Result: ports the constraints leave out, then names they hold that are no such port.
proc difference {ports names} {
    list [lmap port $ports {expr {$port in $names ? [continue] : $port}}] \
        [lmap name $names {expr {$name in $ports ? [continue] : $name}}]
}

test flow-ports-1 {every input but clk is held as asynchronous} -body {
    difference [lsearch -all -inline -not -exact [ports input] clk] [constrained asynchronous]
} -result {{} {}}

test flow-ports-2 {every output has an output budget} -body {
    difference [ports output] [constrained outputs]
} -result {{} {}}

test flow-ports-3 {the RTL's ports are found, buses among them} -body {
    list [expr {"both" in [ports input]}] [expr {"axis" in [ports output]}] [expr {"vr_sel" in [ports output]}]
} -result {1 1 1}
