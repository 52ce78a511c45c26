package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# One ngspice run of loops with known return ratios, through the loop_gain function that
# the tia_loop bench uses.
proc loop_figures {} {
    global cases
    set here [pwd]
    cd $cases
    try {
        set log [exec ngspice -b loop_gain_known.sp 2>@1]
    } finally {
        cd $here
    }
    set figures {}
    foreach copy {a b c d} {
        if {![regexp -line "^loop_$copy = (\\S+) (\\S+) (\\S+)\\s*\$" $log -> low size angle]} {
            error "no figures for loop $copy in:\n$log"
        }
        dict set figures $copy [list $low $size $angle]
    }
    return $figures
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set figures [loop_figures]

test loop_gain-1 {a loaded resistive loop gives its return ratio} -body {
    lassign [dict get $figures a] low
    within $low 40.541 0.01
} -result 1

test loop_gain-2 {a lighter load at the input raises it as expected} -body {
    lassign [dict get $figures b] low
    within $low 67.720 0.01
} -result 1

test loop_gain-3 {a single pole gives -3 dB and -45 degrees at its frequency} -body {
    lassign [dict get $figures c] low size angle
    list [within $low 33.333 0.01] [within $size 23.570 0.01] [within $angle -45.0 0.05]
} -result {1 1 1}

test loop_gain-4 {positive feedback reads as a negative loop gain} -body {
    lassign [dict get $figures d] low
    within $low -40.541 0.01
} -result 1
