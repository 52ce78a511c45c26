# Settling of the axis_settle bench, from the record that its deck wrote.
source [file join [file dirname [info script]] fit.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# CASES
# Inputs in uA, with x before the edge and y after it.
set cases {down {2 20 20 2} up {20 2 2 20} diagonal {2 20 2 2} far {2 2 2 20}}
set record 40e-6

# wrdata gives time beside each output, in the order of the cases, and then beside axis
set count [expr {[dict size $cases] + 1}]
set path [file join [need SIGNOFF_DIR] axis_settle.dat]
set rows [demtra::fit::read_table $path [expr {2*$count}]]
set times {}
set columns [lrepeat $count {}]
foreach row $rows {
    set time [lindex $row 0]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $row [expr {2*$index}]] != $time} {
            error "$path gives the times $time and [lindex $row [expr {2*$index}]] on one row"
        }
    }
    lappend times $time
    for {set index 0} {$index < $count} {incr index} {
        lset columns $index [concat [lindex $columns $index] [lindex $row [expr {2*$index + 1}]]]
    }
}
set axis [lindex $columns end]

# EDGE AND FINAL VALUES
set edge [demtra::fit::rising_edge $times $axis [expr {[need SIGNOFF_VDD]/2.0}]]
set final [expr {$edge + $record}]
set outputs {}
set column 0
foreach {case levels} $cases {
    lassign $levels i1 i2 i3 i4
    set values [lindex $columns $column]
    incr column
    dict set outputs $case [dict create values $values \
        start [demtra::fit::value_at $times $values $edge] \
        final [demtra::fit::value_at $times $values $final] \
        y [expr {double(($i1 - $i2) + ($i4 - $i3))/($i1 + $i2 + $i3 + $i4)}]]
}

# FULL SCALE
# Twice the gain, here the slope between the two cases at y = -0.82 and +0.82.
set span [expr {[dict get $outputs up final] - [dict get $outputs down final]}]
set full_scale [expr {2.0*$span/([dict get $outputs up y] - [dict get $outputs down y])}]
if {$full_scale <= 0} {
    error [format "out falls from y = -0.82 to +0.82 (%.6f V), so the y phase is reversed" $span]
}
set band [expr {0.001*$full_scale}]

# SETTLING
# A tail that still moves over the last 10 us would make the final value and every time
# late, so the record must be longer then.
set worst 0.0
set figures {}
foreach case [dict keys $cases] {
    set values [dict get $outputs $case values]
    set drift [expr {abs([dict get $outputs $case final] - [demtra::fit::value_at $times $values [expr {$final - 10e-6}]])}]
    if {$drift > $band/10.0} {
        error [format "out_%s still moves by %.4f mV over the last 10 us of the record" $case [expr {1e3*$drift}]]
    }
    set settle [expr {1e6*[demtra::fit::settle_time_in_band $times $values $edge $final $band]}]
    lappend figures [format "out_%s_start_v = %.6f" $case [dict get $outputs $case start]]
    lappend figures [format "out_%s_v = %.6f" $case [dict get $outputs $case final]]
    lappend figures [format "settle_%s_us = %.3f" $case $settle]
    set worst [expr {max($worst, $settle)}]
}

puts [format "full_scale_v = %.6f" $full_scale]
puts [join $figures \n]
puts [format "settle_us = %.3f" $worst]
