# Sign-off figures from a finished run of the OpenROAD flow.
package provide demtra::flow 1.0

namespace eval demtra::flow {
    namespace export worst_slack route_violations
}

# WORST SLACK
# One slack in ns for each corner. OpenSTA reports an unconstrained side as a huge slack, which
# must not pass for a margin.
proc demtra::flow::worst_slack {slacks} {
    if {![dict size $slacks]} {
        error "no corner to take a slack from"
    }
    set worst ""
    dict for {corner slack} $slacks {
        if {![string is double -strict $slack] || [catch {expr {abs($slack)}} size]} {
            error "slack '$slack' at $corner is not a number"
        }
        if {$size > 1e6} {
            error "no constrained path at $corner"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# ROUTING VIOLATIONS
# The router logs a count after each pass, and antenna repair can route again, so the count that
# stands is the last one, and only if the routing then completed.
proc demtra::flow::route_violations {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)$} $text]
    if {![llength $counts]} {
        error "no violation count in the route log"
    }
    set last [lindex $counts end]
    set count [string trimright $last .]
    if {![string is digit -strict $count]} {
        error "violation count '$last' is not a number"
    }
    set after [string range $text [string last "Number of violations = $last" $text] end]
    if {![string match "*\\\[INFO DRT-0198\\\] Complete detail routing.*" $after]} {
        error "the route log ends before detailed routing completes"
    }
    return [scan $count %d]
}
