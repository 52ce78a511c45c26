package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts sequencer.tcl]

set axis_settle [demtra::sequencer::rtl_parameter [file join $root rtl demtra_sequencer.sv] AXIS_SETTLE]

# STIMULUS
# The deck's schedule in us: a 1 us clock stopped three times, fourteen ticks (those at 110.3
# and 508.3 inside frames), en cut while wake, sample and axis are high, en returning 2 ns
# before and 2 ns after a clock edge, and both rising in an x-only frame, falling in a
# two-axis one and rising again while idle.
set clock_stops {{226.7 231.7} {363.7 367.7} {778.7 782.7}}
set ticks {10.3 80.3 110.3 150.3 220.3 240.3 310.3 380.3 450.3 508.3 540.3 630.3 720.3 800.3}
set en_edges {1.01 228.3 230.3 364.3 366.3 780.3 784.998 788.3 791.002}
set both_edges {400.3 600.3 700.3}
set levels {
    {0 2.1 2.1 18.9 18.9}
    {70 19 2 5 16}
    {140 18.9 18.9 2.1 2.1}
    {235 14.7 14.7 6.3 6.3}
    {370 6.3 6.3 14.7 14.7}
    {440 12.6 18.9 8.4 2.1}
    {530 8.4 2.1 12.6 18.9}
    {620 12.6 12.6 8.4 8.4}
    {790 14.7 2.1 6.3 18.9}
}
set run_end 890.0
set supply 1.8

proc clock_rises {stops} {
    global run_end
    set rises {}
    for {set time 1} {$time < $run_end} {incr time} {
        set stopped 0
        foreach stop $stops {
            if {$time > [lindex $stop 0] && $time < [lindex $stop 1]} {
                set stopped 1
            }
        }
        if {!$stopped} {
            lappend rises [expr {double($time)}]
        }
    }
    return $rises
}

proc high_at {edges time} {
    set high 0
    foreach edge $edges {
        if {$edge > $time} break
        set high [expr {!$high}]
    }
    return $high
}

# SEQUENCER, CLOCK BY CLOCK
# The RTL's behaviour, with knobs for the faults the tests plant:
#   wake, start, width, off  clocks of wake, sample start, sample width, power_on after the last sample
#   settle, axis             clocks of the y sample after axis, and of axis after the x sample
#   axis_end                 clocks that axis falls after power_on, negative for before
#   clear                    async (en alone) or sync (only on a clock edge with en low)
#   retrigger                1: a tick inside a frame restarts it
#   queue                    {from to}: a tick inside a frame in this span of us starts
#                            another frame as soon as the first ends
#   live                     rise or fall: both rising or falling mid-frame changes the mode at once
# Outputs move 5 ns after their cause. Result: a dict of edge lists, alternately rise and fall.
proc sequencer {options} {
    global ticks en_edges both_edges clock_stops
    set wake_clocks [dict get $options wake]
    set start_clocks [dict get $options start]
    set width [dict get $options width]
    set off [dict get $options off]
    set settle [dict get $options settle]
    set axis_delay [dict get $options axis]
    set axis_end [dict get $options axis_end]
    set live [dict get $options live]
    set x_end [expr {$start_clocks + $width}]
    set y_start [expr {$x_end + $axis_delay + $settle}]
    set y_end [expr {$y_start + $width}]

    set tick_edges {}
    foreach tick $ticks {
        lappend tick_edges $tick [expr {$tick + 5}]
    }
    set events {}
    foreach rise [clock_rises $clock_stops] {
        lappend events [list $rise clock]
    }
    foreach edge $en_edges {
        lappend events [list $edge en]
    }
    set events [lsort -real -index 0 $events]

    set idle {power_on 0 wake 0 sample 0 busy 0 axis 0}
    set state $idle
    set edges {power_on {} wake {} sample {} busy {} axis {}}
    set sync {0 0 0}
    set both_sync {0 0}
    set two 0
    set count 0
    set en 0
    set queued 0
    foreach event $events {
        lassign $event time kind
        set next $state
        if {$kind eq "en"} {
            set en [high_at $en_edges $time]
            if {!$en && [dict get $options clear] eq "async"} {
                set next $idle
                set sync {0 0 0}
                set both_sync {0 0}
                set two 0
                set queued 0
            }
        } elseif {!$en} {
            set next $idle
            set sync {0 0 0}
            set both_sync {0 0}
            set two 0
            set queued 0
        } else {
            lassign $sync first second third
            set both_read [lindex $both_sync 1]
            set edge_seen [expr {$second && !$third}]
            set busy [dict get $state busy]
            set sync [list [high_at $tick_edges $time] $first $second]
            set both_sync [list [high_at $both_edges $time] [lindex $both_sync 0]]
            set span [dict get $options queue]
            if {$edge_seen && $busy && [llength $span] == 2
                    && $time > [lindex $span 0] && $time < [lindex $span 1]} {
                set queued 1
            }
            if {($edge_seen || $queued) && !$busy || $edge_seen && [dict get $options retrigger]} {
                set count 0
                set queued 0
                set two $both_read
                set next {power_on 1 wake 1 sample 0 busy 1 axis 0}
            } elseif {$busy} {
                incr count
                if {$live eq "rise" && $both_read || $live eq "fall" && !$both_read} {
                    set two $both_read
                }
                set end [expr {$two ? $y_end + $off : $x_end + $off}]
                dict set next wake [expr {$count < $wake_clocks}]
                dict set next sample [expr {$count >= $start_clocks && $count < $x_end
                    || $two && $count >= $y_start && $count < $y_end}]
                dict set next axis [expr {$two && $count >= $x_end + $axis_delay && $count < $end + $axis_end}]
                if {$count >= $end} {
                    dict set next busy 0
                    dict set next power_on 0
                }
            }
        }
        foreach name {power_on wake sample busy axis} {
            if {[dict get $next $name] != [dict get $state $name]} {
                dict lappend edges $name [expr {$time + 0.005}]
            }
        }
        set state $next
    }
    dict set edges tick $tick_edges
    dict set edges en $en_edges
    dict set edges both $both_edges
    set clock {}
    foreach rise [clock_rises $clock_stops] {
        lappend clock $rise [expr {$rise + 0.5}]
    }
    dict set edges clk $clock
    return $edges
}

proc nominal {} {
    global axis_settle
    return [dict create wake 10 start 50 width 3 off 1 settle $axis_settle axis 1 axis_end 0 \
        clear async retrigger 0 queue {} live {}]
}

# TABLE
# Digital signals ramp over 2 ns centred on each edge. out and hold are ref + 0.45 x plus the
# error that starts at each time of errors ({time_us volts ...}).
proc level_at {time index} {
    global levels
    set value [lindex $levels 0 $index]
    foreach segment $levels {
        set from [lindex $segment 0]
        set new [lindex $segment $index]
        if {$time >= $from + 1} {
            set value $new
        } elseif {$time > $from} {
            set value [expr {$value + ($new - $value)*($time - $from)}]
        }
    }
    return $value
}

proc table {edges {errors {}}} {
    global levels run_end supply
    set digital {en tick both clk power_on wake sample busy axis}
    set times [list 0.0 $run_end]
    foreach name $digital {
        foreach edge [dict get $edges $name] {
            lappend times [expr {$edge - 0.001}] [expr {$edge + 0.001}]
        }
        set list($name) [dict get $edges $name]
        set cursor($name) 0
        set high($name) 0
    }
    foreach segment $levels {
        lappend times [lindex $segment 0] [expr {[lindex $segment 0] + 1}]
    }
    foreach {time error} $errors {
        lappend times [expr {$time - 0.001}] $time
    }
    set text "time v(dvdd) v(en) v(tick) v(both) v(clk) v(power_on) v(wake) v(sample) v(busy) v(axis)"
    append text " v(out) v(hold) v(ref) v(level1) v(level2) v(level3) v(level4)\n"
    foreach time [lsort -real -unique $times] {
        set currents {}
        foreach index {1 2 3 4} {
            lappend currents [level_at $time $index]
        }
        lassign $currents i1 i2 i3 i4
        set x [expr {(($i1 - $i4) + ($i2 - $i3))/($i1 + $i2 + $i3 + $i4)}]
        set y [expr {(($i1 - $i2) + ($i4 - $i3))/($i1 + $i2 + $i3 + $i4)}]
        set row [list [expr {$time*1e-6}] $supply]
        foreach name $digital {
            set count [llength $list($name)]
            while {$cursor($name) < $count && $time >= [lindex $list($name) $cursor($name)] + 0.001} {
                set high($name) [expr {!$high($name)}]
                incr cursor($name)
            }
            set value [expr {$high($name) ? $supply : 0.0}]
            if {$cursor($name) < $count} {
                set edge [lindex $list($name) $cursor($name)]
                if {$time >= $edge - 0.001} {
                    set fraction [expr {($time - $edge + 0.001)/0.002}]
                    set value [expr {$supply*($high($name) ? 1 - $fraction : $fraction)}]
                }
            }
            lappend row $value
        }
        set out [expr {0.9 + 0.45*($high(axis) ? $y : $x)}]
        if {$high(sample) || ![info exists held]} {
            set held $out
        }
        set hold $held
        foreach {from error} $errors {
            if {$time >= $from} {
                set hold [expr {$held + $error}]
            }
        }
        lappend row $out $hold 0.9 {*}$currents
        append text [join [lmap value $row {format %.9e $value}] " "] \n
    }
    return $text
}

proc check_table {text {settle ""}} {
    global axis_settle
    if {$settle eq ""} {
        set settle $axis_settle
    }
    set path [makeFile $text sequencer_case.dat]
    try {
        return [demtra::sequencer::check [demtra::sequencer::read_waveforms $path] $settle]
    } finally {
        removeFile sequencer_case.dat
    }
}

proc failures {edges {errors {}}} {
    dict get [check_table [table $edges $errors]] failures
}

# Each distinct failure with its frame's name and time taken off.
proc kinds {found} {
    lsort -unique [lmap line $found {regsub {^\S+ frame from \S+ us: } $line ""}]
}

proc run_program {text args} {
    global root
    set path [makeFile $text sequencer_program.dat]
    try {
        return [exec tclsh [file join $root scripts sequencer.tcl] $path {*}$args 2>@1]
    } finally {
        removeFile sequencer_program.dat
    }
}

# Moves one edge of one signal: the index-th edge (0 is the first rise) to a new time in us.
proc move_edge {edges name index time} {
    set list [dict get $edges $name]
    lset list $index $time
    dict set edges $name [lsort -real $list]
    return $edges
}

proc add_pulse {edges name from to} {
    dict set edges $name [lsort -real [concat [dict get $edges $name] [list $from $to]]]
    return $edges
}

proc with_stimulus {name value body} {
    set saved [set ::$name]
    set ::$name $value
    try {
        uplevel 1 $body
    } finally {
        set ::$name $saved
    }
}

# NORMAL SEQUENCE
test sequencer-1 {a correct run gives no failure and no held error} -body {
    set result [check_table [table [sequencer [nominal]]]]
    list [dict get $result failures] [llength [dict get $result held]] \
        [format %.6f [demtra::sequencer::worst_held [dict get $result held]]]
} -result {{} 12 0.000000}

test sequencer-2 {the program prints its count and the worst held error} -body {
    set output [run_program [table [sequencer [nominal]]]]
    list [regexp -line {^failures = 0$} $output] [regexp -line {^held_error_mv = 0.0000$} $output]
} -result {1 1}

test sequencer-3 {x-only frames last 54 clocks, two-axis frames 58 plus AXIS_SETTLE, cut ones less} -body {
    set edges [sequencer [nominal]]
    set lengths {}
    foreach {rise fall} [dict get $edges power_on] {
        lappend lengths [expr {round($fall - $rise)}]
    }
    list [lsort -unique -integer $lengths] [expr {$axis_settle + 58}]
} -result [list [lsort -integer -unique [list 5 51 54 57 [expr {$axis_settle + 58}]]] [expr {$axis_settle + 58}]]

test sequencer-4 {held values: x in every whole frame, and y in each two-axis one} -body {
    set result [check_table [table [sequencer [nominal]]]]
    lmap entry [dict get $result held] {
        format "%.0f %s %+.1f" [expr {[lindex $entry 0]*1e6}] [lindex $entry 1] [lindex $entry 2]
    }
} -result {{13 x -0.8} {83 x +0.0} {153 x +0.8} {243 x +0.4} {383 x -0.4} {453 x +0.5} {453 y -0.3} {543 x -0.5} {543 y +0.3} {633 x +0.2} {803 x -0.2} {803 y +0.6}}

# AXIS_SETTLE
test sequencer-5 {the checks follow the AXIS_SETTLE they are given} -body {
    set settle [expr {$axis_settle + 2}]
    set result [check_table [table [sequencer [dict replace [nominal] settle $settle]]] $settle]
    dict get $result failures
} -result {}

test sequencer-6 {a y sample later than AXIS_SETTLE is caught in every two-axis frame} -body {
    set found [failures [sequencer [dict replace [nominal] settle [expr {$axis_settle + 1}]]]]
    list [llength $found] [kinds $found]
} -result [list 6 [list \
    "power_on stayed high by [expr {$axis_settle + 59}] clocks, not [expr {$axis_settle + 58}]" \
    "sample rose for y after axis by [expr {$axis_settle + 1}] clocks, not $axis_settle"]]

test sequencer-7 {a y sample earlier than AXIS_SETTLE is caught} -body {
    kinds [failures [sequencer [dict replace [nominal] settle [expr {$axis_settle - 1}]]]]
} -result [list \
    "power_on stayed high by [expr {$axis_settle + 57}] clocks, not [expr {$axis_settle + 58}]" \
    "sample rose for y after axis by [expr {$axis_settle - 1}] clocks, not $axis_settle"]

test sequencer-8 {the program takes AXIS_SETTLE from the RTL, or from its second argument} -body {
    set text [table [sequencer [nominal]]]
    list [regexp -line {^failures = 0$} [run_program $text]] \
        [regexp -line {^failures = 6$} [run_program $text [expr {$axis_settle + 1}]]]
} -result {1 1}

test sequencer-9 {an AXIS_SETTLE that is not a whole number fails} -body {
    check_table [table [sequencer [nominal]]] 8.5
} -returnCodes error -result {AXIS_SETTLE '8.5' is not a whole number of clocks}

# PLANTED FAULT AND ITS RELATIVES
test sequencer-10 {power_on falling with the last sample fails every whole frame twice} -body {
    set found [failures [sequencer [dict replace [nominal] off 0]]]
    list [llength $found] [kinds $found]
} -result [list 18 [list \
    "power_on fell after sample by 0 clocks, not 1" \
    "power_on fell after the y sample by 0 clocks, not 1" \
    "power_on stayed high by 53 clocks, not 54" \
    "power_on stayed high by [expr {$axis_settle + 57}] clocks, not [expr {$axis_settle + 58}]"]]

test sequencer-11 {power_on falling two clocks after the last sample is caught too} -body {
    set found [failures [sequencer [dict replace [nominal] off 2]]]
    list [llength $found] [lsearch -all -inline -glob $found "*fell after*"]
} -result {18 {{x-only frame from 13.005 us: power_on fell after sample by 2 clocks, not 1} {x-only frame from 83.005 us: power_on fell after sample by 2 clocks, not 1} {x-only frame from 153.005 us: power_on fell after sample by 2 clocks, not 1} {x-only frame from 243.005 us: power_on fell after sample by 2 clocks, not 1} {x-only frame from 383.005 us: power_on fell after sample by 2 clocks, not 1} {two-axis frame from 453.005 us: power_on fell after the y sample by 2 clocks, not 1} {two-axis frame from 543.005 us: power_on fell after the y sample by 2 clocks, not 1} {x-only frame from 633.005 us: power_on fell after sample by 2 clocks, not 1} {two-axis frame from 803.005 us: power_on fell after the y sample by 2 clocks, not 1}}}

test sequencer-12 {power_on falling before sample, edges swapped, is caught} -body {
    # First frame: sample falls at 66 us and power_on at 67 us; swap them.
    set edges [sequencer [nominal]]
    set sample_fall [lindex [dict get $edges sample] 1]
    set power_fall [lindex [dict get $edges power_on] 1]
    set edges [move_edge $edges sample 1 $power_fall]
    set edges [move_edge $edges power_on 1 $sample_fall]
    set found [failures $edges]
    list [expr {[lsearch -glob $found "x-only frame from 13.005 us: power_on fell after sample by -1 clocks*"] >= 0}] \
        [expr {[llength $found] >= 1}]
} -result {1 1}

test sequencer-13 {a sample one clock short is caught in both phases} -body {
    kinds [failures [sequencer [dict replace [nominal] width 2]]]
} -result [list \
    "power_on stayed high by 53 clocks, not 54" \
    "power_on stayed high by [expr {$axis_settle + 56}] clocks, not [expr {$axis_settle + 58}]" \
    "sample stayed high by 2 clocks, not 3" \
    "sample stayed high for y by 2 clocks, not 3"]

test sequencer-14 {a wake pulse twice as long is caught} -body {
    kinds [failures [sequencer [dict replace [nominal] wake 20]]]
} -result {{wake stayed high by 20 clocks, not 10}}

test sequencer-15 {a sample one clock early is caught} -body {
    kinds [failures [sequencer [dict replace [nominal] start 49]]]
} -result [list \
    "power_on stayed high by 53 clocks, not 54" \
    "power_on stayed high by [expr {$axis_settle + 57}] clocks, not [expr {$axis_settle + 58}]" \
    "sample rose after power_on by 49 clocks, not 50"]

# AXIS
test sequencer-16 {axis rising with the fall of the x sample is caught} -body {
    kinds [failures [sequencer [dict replace [nominal] axis 0 settle [expr {$axis_settle + 1}]]]]
} -result [list \
    "axis rose after the x sample fell by 0 clocks, not 1" \
    "sample rose for y after axis by [expr {$axis_settle + 1}] clocks, not $axis_settle"]

test sequencer-17 {axis falling with the y sample, a clock before power_on, is caught} -body {
    set found [failures [sequencer [dict replace [nominal] axis_end -1]]]
    list [llength $found] [kinds $found]
} -result {3 {{axis fell after power_on by -1 clocks, not 0}}}

test sequencer-18 {axis staying high after power_on falls is caught} -body {
    # axis of the frame from 453 us falls 6 us after power_on.
    set edges [sequencer [nominal]]
    set fall [lindex [dict get $edges axis] 1]
    failures [move_edge $edges axis 1 [expr {$fall + 6}]]
} -result [list "two-axis frame from 453.005 us: axis fell after power_on by 6 clocks, not 0" \
    [format "axis fall at %.3f us with power_on low" [expr {453.005 + $axis_settle + 64}]]]

test sequencer-19 {axis in an x-only frame is caught} -body {
    # A pulse of axis in the frame from 633 us, where both was low at the tick.
    failures [add_pulse [sequencer [nominal]] axis 660.005 661.005]
} -result {{x-only frame from 633.005 us: axis has 2 edges, and must stay low}}

test sequencer-20 {axis rising while power_on is low is caught} -body {
    failures [add_pulse [sequencer [nominal]] axis 700.005 701.005]
} -result {{axis rise at 700.005 us with power_on low} {axis fall at 701.005 us with power_on low}}

# MODE CHANGES
test sequencer-21 {both rising mid-frame and starting the y phase at once is caught} -body {
    # The x-only frame from 383 us takes both's rise at 400.3 us. Run that long, it can also
    # reach the tick at 450.3 us, which then cannot be judged; only the two faults count here.
    lsearch -all -inline -not -glob [failures [sequencer [dict replace [nominal] live rise]]] "unproven: *"
} -result {{x-only frame from 383.005 us: sample has 4 edges, not one rise and one fall} {x-only frame from 383.005 us: axis has 2 edges, and must stay low}}

test sequencer-22 {both falling mid-frame and ending the frame at once is caught} -body {
    # The two-axis frame from 543 us ends when both falls at 600.3 us, with no y sample.
    failures [sequencer [dict replace [nominal] live fall]]
} -result {{two-axis frame from 543.005 us: sample has 2 edges, not two rises and two falls}}

test sequencer-23 {a frame whose mode is not the one both asked for is caught} -body {
    # The frame from 633 us with both low at its tick, run as if both had been high: its
    # edges are those of the frame from 453 us, 180 us later.
    set edges [sequencer [nominal]]
    set moved [sequencer [nominal]]
    foreach name {power_on wake sample busy axis} {
        set kept [lmap edge [dict get $edges $name] {expr {$edge > 630 && $edge < 700 ? [continue] : $edge}}]
        set copied [lmap edge [dict get $edges $name] {
            expr {$edge > 450 && $edge < 540 ? $edge + 180 : [continue]}
        }]
        dict set moved $name [lsort -real [concat $kept $copied]]
    }
    kinds [failures $moved]
} -result {{axis has 2 edges, and must stay low} {sample has 4 edges, not one rise and one fall}}

# TICK DURING A FRAME
test sequencer-24 {a tick that restarts the frame stretches the window and is caught} -body {
    # The ticks at 110.3 and 150.3 us both restart the frame from 83 us, so wake pulses three
    # times. Those at 508.3 and 540.3 us restart the frame from 453 us, which then runs on
    # in place of the frame from 543 us.
    failures [sequencer [dict replace [nominal] retrigger 1]]
} -result {{x-only frame from 83.005 us: wake has 6 edges, not one rise and one fall} {two-axis frame from 453.005 us: wake has 6 edges, not one rise and one fall} {two-axis frame from 453.005 us: sample has 6 edges, not two rises and two falls} {two-axis frame from 453.005 us: axis has 4 edges, not one rise and one fall}}

test sequencer-25 {a tick inside a frame that starts another one after it is caught} -body {
    # The frame from 83 us ends at 137 us, and the inner tick at 110.3 us starts one at 138 us.
    set found [failures [sequencer [dict replace [nominal] queue {100 120}]]]
    lsearch -inline -glob $found "power_on rose at 138.005 us*"
} -result {power_on rose at 138.005 us with no tick 2 or 3 clocks before it}

test sequencer-26 {a tick inside a two-axis frame that starts another one after it is caught} -body {
    set found [failures [sequencer [dict replace [nominal] queue {500 520}]]]
    lsearch -inline -glob $found "power_on rose at *"
} -result "power_on rose at [format %.3f [expr {453.005 + $axis_settle + 59}]] us with no tick 2 or 3 clocks before it"

# EN FALLING MID-FRAME
test sequencer-27 {a clear that waits for a clock edge is caught} -body {
    set found [failures [sequencer [dict replace [nominal] clear sync]]]
    list [expr {[lsearch -glob $found "en fell at 228.300 us and power_on fell *"] >= 0}] \
        [expr {[lsearch -glob $found "en fell at 364.300 us and sample fell *"] >= 0}] \
        [expr {[lsearch -glob $found "en fell at 780.300 us and axis fell *"] >= 0}]
} -result {1 1 1}

test sequencer-28 {wake staying high after en falls is caught} -body {
    # wake falls at 233 us, after the clock's return at 232 us, instead of with en at 228.3 us.
    set edges [sequencer [nominal]]
    set index [lsearch -real [dict get $edges wake] 228.305]
    set found [failures [move_edge $edges wake $index 233.005]]
    lsearch -inline -glob $found "en fell at 228.300 us and wake*"
} -result {en fell at 228.300 us and wake fell 4.705 us later, after 2 clock edges}

test sequencer-29 {axis staying high after en falls is caught} -body {
    # axis falls at 783 us, after the clock's return, instead of with en at 780.3 us.
    set edges [sequencer [nominal]]
    set index [lsearch -real [dict get $edges axis] 780.305]
    set found [failures [move_edge $edges axis $index 783.005]]
    lsearch -inline -glob $found "en fell at 780.300 us and axis*"
} -result {en fell at 780.300 us and axis fell 2.705 us later, after 1 clock edges}

test sequencer-30 {a frame that does not restart after en returns is caught} -body {
    # Drop the frame of the tick at 240.3 us.
    set edges [sequencer [nominal]]
    foreach name {power_on wake sample busy} {
        dict set edges $name [lmap edge [dict get $edges $name] {
            expr {$edge > 240 && $edge < 300 ? [continue] : $edge}
        }]
    }
    set found [failures $edges]
    list [expr {[lsearch -glob $found "the tick at 240.300 us after en returned started no frame"] >= 0}] \
        [expr {[lsearch -glob $found "tick at 240.300 us with the sequencer idle started no frame"] >= 0}]
} -result {1 1}

# EN RETURNING NEXT TO A CLOCK EDGE
test sequencer-31 {a frame started by en returning just before a clock edge is caught} -body {
    # power_on, busy and wake rise with the clock edge at 785 us, 2 ns after en.
    set edges [sequencer [nominal]]
    foreach name {power_on busy wake} {
        set edges [add_pulse $edges $name 785.005 786.005]
    }
    set found [failures $edges]
    list [llength $found] [lsearch -all -inline -glob $found "power_on*"]
} -result {7 {{power_on rose at 785.005 us, after en cut the frame and before the next tick} {power_on rose at 785.005 us, after en returned next to a clock edge at 784.998 us} {power_on rose at 785.005 us with no tick 2 or 3 clocks before it}}}

test sequencer-32 {a sample strobed by en returning just after a clock edge is caught} -body {
    failures [add_pulse [sequencer [nominal]] sample 792.005 793.005]
} -result {{sample rose at 792.005 us, after en cut the frame and before the next tick} {sample rose at 792.005 us, after en returned next to a clock edge at 791.002 us} {sample rise at 792.005 us with power_on low} {sample fall at 793.005 us with power_on low}}

test sequencer-33 {the tick after en returns next to a clock edge must start a frame} -body {
    # Drop the frame of the tick at 800.3 us.
    set edges [sequencer [nominal]]
    foreach name {power_on wake sample busy axis} {
        dict set edges $name [lmap edge [dict get $edges $name] {
            expr {$edge > 800 ? [continue] : $edge}
        }]
    }
    set found [failures $edges]
    lsearch -all -inline -glob $found "*next to a clock edge*"
} -result {{the tick at 800.300 us after en returned next to a clock edge started no frame} {the tick at 800.300 us after en returned next to a clock edge started no frame}}

# GLITCHES
test sequencer-34 {a sample glitch with power_on low is caught} -body {
    failures [add_pulse [sequencer [nominal]] sample 75.005 75.025]
} -result {{sample rise at 75.005 us with power_on low} {sample fall at 75.025 us with power_on low}}

test sequencer-35 {a wake glitch inside a frame is caught} -body {
    failures [add_pulse [sequencer [nominal]] wake 40.005 40.025]
} -result {{x-only frame from 13.005 us: wake has 4 edges, not one rise and one fall}}

test sequencer-36 {a third sample in a two-axis frame is caught} -body {
    failures [add_pulse [sequencer [nominal]] sample 470.005 471.005]
} -result {{two-axis frame from 453.005 us: sample has 6 edges, not two rises and two falls}}

# HELD VALUES
test sequencer-37 {a held value 3 mV off is caught, and one 1.5 mV off is not} -body {
    # errors start after the first frame's hold (66 us) and the second's (136 us)
    set found [failures [sequencer [nominal]] {68 0.003 138 0.0015}]
    list [llength $found] [string match "x-only frame from 83.005 us: held 0.90300 V at x +0.000, against 0.90000 V" [lindex $found 0]]
} -result {1 1}

test sequencer-38 {the worst held error is the larger one, late in the run} -body {
    set result [check_table [table [sequencer [nominal]] {68 0.0003 138 0 208 -0.0006 300 0}]]
    format %.6f [demtra::sequencer::worst_held [dict get $result held]]
} -result 0.000600

test sequencer-39 {the worst held error is the larger one, early in the run} -body {
    set result [check_table [table [sequencer [nominal]] {0 -0.0006 68 0 208 0.0003 300 0}]]
    format %.6f [demtra::sequencer::worst_held [dict get $result held]]
} -result 0.000600

test sequencer-40 {a held value with the wrong sign of x is caught} -body {
    # 0.9 - 0.45 x in place of 0.9 + 0.45 x for the frame at x = +0.8
    set found [failures [sequencer [nominal]] {140 -0.72 210 0}]
    lsearch -inline -glob $found "x-only frame from 153.005 us: held*"
} -result {x-only frame from 153.005 us: held 0.54000 V at x +0.800, against 1.26000 V}

test sequencer-41 {a y hold off ref + 0.45 V y is caught, and the x hold of its frame stands} -body {
    # In the frame from 803 us the y sample ends at 868 us; the hold moves 3 mV after it.
    set errors [list [expr {803 + $axis_settle + 58}] 0.003]
    set found [failures [sequencer [nominal]] $errors]
    list [llength $found] [string match "two-axis frame from 803.005 us: held * V at y *, against * V" [lindex $found 0]]
} -result {1 1}

test sequencer-42 {the worst held error may be a y hold} -body {
    set errors [list [expr {453 + $axis_settle + 58}] -0.0009 530 0 {*}[list 138 0.0004 208 0]]
    set result [check_table [table [sequencer [nominal]] [lsort -stride 2 -index 0 -real $errors]]]
    format %.6f [demtra::sequencer::worst_held [dict get $result held]]
} -result 0.000900

test sequencer-43 {held lines name the phase and what the hold is judged against} -body {
    list [demtra::sequencer::held_line {453.005e-6 x 0.5 -4.7e-5}] \
        [demtra::sequencer::held_line {453.005e-6 y -0.3 1.04e-4}]
} -result {{frame from 453.005 us, x +0.500: held value off ref + 0.45 V x by -0.047 mV} {frame from 453.005 us, y -0.300: held value off ref + 0.45 V y by 0.104 mV}}

# STIMULUS THAT CANNOT SHOW A CASE
# Each gap is a failure of its own, so that the count can never read zero.
proc unproven {} {
    lsearch -all -inline -glob [dict get [check_table [table [sequencer [nominal]]]] failures] "unproven: *"
}

test sequencer-44 {a cut missing while sample is high is a failure} -body {
    with_stimulus en_edges {1.01 228.3 230.3 780.3 784.998 788.3 791.002} unproven
} -result {{unproven: en never fell while sample was high}}

test sequencer-45 {a cut missing while axis is high is a failure} -body {
    # en goes low only after the frame from 723 us, while idle, and returns next to two edges.
    with_stimulus clock_stops {{226.7 231.7} {363.7 367.7}} {
        with_stimulus en_edges {1.01 228.3 230.3 364.3 366.3 795.3 795.998 797.3 798.002} unproven
    }
} -result {{unproven: en never fell while axis was high}}

test sequencer-46 {a clock running when en falls leaves the clear unproven} -body {
    with_stimulus clock_stops {{363.7 367.7} {778.7 782.7}} unproven
} -result {{unproven: the clock was running when en fell at 228.300 us}}

test sequencer-47 {a tick missing inside an x-only frame is a failure} -body {
    with_stimulus ticks {10.3 80.3 150.3 220.3 240.3 310.3 380.3 450.3 508.3 540.3 630.3 720.3 800.3} unproven
} -result {{unproven: no tick arrived during an x-only frame that ran to its end}}

test sequencer-48 {a tick missing inside a two-axis frame is a failure} -body {
    with_stimulus ticks {10.3 80.3 110.3 150.3 220.3 240.3 310.3 380.3 450.3 540.3 630.3 720.3 800.3} unproven
} -result {{unproven: no tick arrived during a two-axis frame that ran to its end}}

test sequencer-49 {en not returning just before a clock edge is a failure} -body {
    with_stimulus en_edges {1.01 228.3 230.3 364.3 366.3 780.3 784.98 788.3 791.002} unproven
} -result {{unproven: en never returned within 5 ns before a clock edge}}

test sequencer-50 {en not returning just after a clock edge is a failure} -body {
    with_stimulus en_edges {1.01 228.3 230.3 364.3 366.3 780.3 784.998 788.3 791.02} unproven
} -result {{unproven: en never returned within 5 ns after a clock edge}}

test sequencer-51 {both not rising inside an x-only frame is a failure} -body {
    with_stimulus both_edges {440.3 600.3 700.3} unproven
} -result {{unproven: both never rose inside an x-only frame that ran to its end before a whole frame}}

test sequencer-52 {both not falling inside a two-axis frame is a failure} -body {
    with_stimulus both_edges {400.3 620.3 700.3} unproven
} -result {{unproven: both never fell inside a two-axis frame that ran to its end before a whole frame}}

test sequencer-53 {both moving at a frame's tick leaves its mode open} -body {
    with_stimulus both_edges {400.3 450.3 600.3 700.3} {
        lsearch -exact [unproven] "unproven: both moved at 450.300 us, too close to the start of the frame from 453.005 us to tell its mode"
    }
} -result 0

test sequencer-54 {a frame with no sample is a failure} -body {
    set edges [sequencer [nominal]]
    dict set edges sample [lrange [dict get $edges sample] 2 end]
    failures $edges
} -result {{x-only frame from 13.005 us: no rise of sample}}

test sequencer-55 {power_on that never falls is a failure} -body {
    set edges [sequencer [nominal]]
    dict set edges power_on [lrange [dict get $edges power_on] 0 end-1]
    lindex [failures $edges] 0
} -result {power_on rose at 803.005 us and never fell}

test sequencer-56 {a two-axis frame whose axis never rises is a failure} -body {
    set edges [sequencer [nominal]]
    dict set edges axis [lrange [dict get $edges axis] 2 end]
    failures $edges
} -result {{two-axis frame from 453.005 us: no rise of axis}}

test sequencer-57 {an output that starts high is a failure} -body {
    set path [makeFile [table [sequencer [nominal]]] sequencer_case.dat]
    try {
        set waves [demtra::sequencer::read_waveforms $path]
    } finally {
        removeFile sequencer_case.dat
    }
    dict set waves axis [lreplace [dict get $waves axis] 0 0 1.8]
    lindex [dict get [demtra::sequencer::check $waves $axis_settle] failures] 0
} -result {unproven: axis starts high, so the first frame cannot be told apart}

# MISSING AND GARBLED INPUT
test sequencer-57 {a missing table fails the program} -body {
    exec tclsh [file join $root scripts sequencer.tcl] [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {*no waveform table at*}

test sequencer-58 {a word in place of a number fails} -body {
    demtra::sequencer::read_waveforms [file join $cases sequencer_garbled.dat]
} -returnCodes error -match glob -result {*line 3: 'overflow' is not a number}

test sequencer-59 {a short row fails} -body {
    demtra::sequencer::read_waveforms [file join $cases sequencer_short_row.dat]
} -returnCodes error -match glob -result {*line 4: expected 18 columns, got 17}

test sequencer-60 {a table without the hold column fails} -body {
    demtra::sequencer::read_waveforms [file join $cases sequencer_no_hold.dat]
} -returnCodes error -match glob -result {*has no column v(hold)}

test sequencer-61 {a table without the axis column fails} -body {
    demtra::sequencer::read_waveforms [file join $cases sequencer_no_axis.dat]
} -returnCodes error -match glob -result {*has no column v(axis)}

test sequencer-62 {a garbled table fails the program with no count} -body {
    set status [catch {exec tclsh [file join $root scripts sequencer.tcl] \
        [file join $cases sequencer_garbled.dat] 2>@1} output]
    list $status [regexp {failures =} $output]
} -result {1 0}

# RTL PARAMETER
test sequencer-63 {AXIS_SETTLE of the RTL is a whole number of clocks} -body {
    string is digit -strict $axis_settle
} -result 1

test sequencer-64 {a parameter is read from its declaration} -body {
    set path [makeFile "module m #(\n    parameter int SETTLE = 4,\n    parameter int AXIS_SETTLE = 12  // clocks\n) ();\nendmodule" parameter_case.sv]
    try {
        list [demtra::sequencer::rtl_parameter $path AXIS_SETTLE] [demtra::sequencer::rtl_parameter $path SETTLE]
    } finally {
        removeFile parameter_case.sv
    }
} -result {12 4}

test sequencer-65 {a parameter that is not declared fails} -body {
    set path [makeFile "module m #(parameter int SETTLE = 4) ();\nendmodule" parameter_case.sv]
    try {
        demtra::sequencer::rtl_parameter $path AXIS_SETTLE
    } finally {
        removeFile parameter_case.sv
    }
} -returnCodes error -match glob -result {*declares no parameter AXIS_SETTLE}

test sequencer-66 {a parameter that is not a whole number fails} -body {
    set path [makeFile "module m #(\n    parameter int AXIS_SETTLE = SETTLE + 2\n) ();\nendmodule" parameter_case.sv]
    try {
        demtra::sequencer::rtl_parameter $path AXIS_SETTLE
    } finally {
        removeFile parameter_case.sv
    }
} -returnCodes error -match glob -result {AXIS_SETTLE in * is 'SETTLE', not a whole number}

test sequencer-67 {a parameter declared twice fails} -body {
    set path [makeFile "    parameter int AXIS_SETTLE = 8,\n    parameter int AXIS_SETTLE = 10\n" parameter_case.sv]
    try {
        demtra::sequencer::rtl_parameter $path AXIS_SETTLE
    } finally {
        removeFile parameter_case.sv
    }
} -returnCodes error -match glob -result {*declares AXIS_SETTLE more than once}

test sequencer-68 {a missing RTL file fails} -body {
    demtra::sequencer::rtl_parameter [file join $cases no_such_file.sv] AXIS_SETTLE
} -returnCodes error -match glob -result {no RTL at *}

# PINNED AXIS SETTLE
test sequencer-73 {the RTL declares the pinned AXIS_SETTLE} -body {
    demtra::sequencer::axis_settle_failures $axis_settle
} -result {}

test sequencer-74 {an AXIS_SETTLE of 8 in the RTL is a failure} -body {
    demtra::sequencer::axis_settle_failures 8
} -result {{AXIS_SETTLE of the RTL is 8 clocks, not the 11 that the axis settle row covers}}

test sequencer-75 {an AXIS_SETTLE that is not a number fails} -body {
    demtra::sequencer::axis_settle_failures eleven
} -returnCodes error -result {AXIS_SETTLE 'eleven' is not a whole number of clocks}

# RESET TEST OUTPUT
test sequencer-69 {the reset count is read} -body {
    demtra::sequencer::reset_figure "unknown: axis is x once en is low, before any clock, at 51 ns\nunknown_outputs = 1\nreset test done\n"
} -result 1

test sequencer-70 {a reset run that stops early gives no count} -body {
    demtra::sequencer::reset_figure "unknown_outputs = 0\n"
} -returnCodes error -result {the reset test did not finish}

test sequencer-71 {a reset run with no count gives none} -body {
    demtra::sequencer::reset_figure "the outputs were known before en fell, so the flops did not start unknown\n"
} -returnCodes error -result {no unknown_outputs count in the reset test's output}

# BENCH COMMAND
test sequencer-72 {the bench command fails without the signoff header} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set ::env(SIGNOFF_DIR) [makeDirectory sequencer_run]
    try {
        catch {exec tclsh [file join $root benches sequencer.tcl] 2>@1} output
        set output
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        removeDirectory sequencer_run
    }
} -match glob -result {*SIGNOFF_HEADER is not set*}
