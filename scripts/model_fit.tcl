# Figures of the model bench that come from its fitted parameters and the settling benches.
package provide demtra::model 1.0
source [file join [file dirname [info script]] fit.tcl]

namespace eval demtra::model {
    namespace export quadratic_pct_fs slowest_case
}

# Tcl takes ngspice's nan and inf for doubles, so they are refused here.
proc demtra::model::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}
}

# SQUARE TERM
# What the fitted square term alone leaves after a straight line over xs, in % FS of that line.
proc demtra::model::quadratic_pct_fs {xs gain a2} {
    foreach value [list $gain $a2] {
        if {![finite $value]} {
            error "'$value' is not a number"
        }
    }
    if {$gain == 0} {
        error "the fitted gain is zero"
    }
    return [demtra::fit::inl_pct_fs $xs [lmap x $xs {expr {$gain*$x + $a2*$x*$x}}]]
}

# SLOWEST CASE
# figures: the figures of a settling bench (wakeup or axis_settle) as a dict. Every case needs
# its settling time, its final output and its output at the edge. A tie goes to the earlier case.
proc demtra::model::slowest_case {figures cases {bench wakeup}} {
    if {[llength $cases] == 0} {
        error "no $bench cases to pick from"
    }
    set slowest {}
    foreach case $cases {
        foreach name [list settle_${case}_us out_${case}_v out_${case}_start_v] {
            if {![dict exists $figures $name]} {
                error "the $bench bench gave no $name"
            }
            if {![finite [dict get $figures $name]]} {
                error "the $bench bench gave $name = '[dict get $figures $name]', not a number"
            }
        }
        if {$slowest eq "" || [dict get $figures settle_${case}_us] > [dict get $figures settle_${slowest}_us]} {
            set slowest $case
        }
    }
    return $slowest
}
