package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts sequencer.tcl]

# STIMULUS
# The deck's schedule in us: a 1 us clock stopped twice, eight ticks (the third inside the
# second frame), and en cut once while wake is high and once while sample is high.
set clock_stops {{226.7 231.7} {363.7 367.7}}
set ticks {10.3 80.3 110.3 150.3 220.3 240.3 310.3 380.3}
set en_edges {1.01 228.3 230.3 364.3 366.3}
set levels {
    {0 2.1 2.1 18.9 18.9}
    {70 19 2 5 16}
    {140 18.9 18.9 2.1 2.1}
    {235 14.7 14.7 6.3 6.3}
    {370 6.3 6.3 14.7 14.7}
}
set run_end 442.0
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
#   wake, start, width, off  clocks of wake, sample start, sample width, power_on after sample
#   clear                    async (en alone) or sync (only on a clock edge with en low)
#   retrigger                1: a tick inside a frame restarts it
#   queue                    {from to}: a tick inside a frame in this span of us starts
#                            another frame as soon as the first ends
# Outputs move 5 ns after their cause. Result: a dict of edge lists, alternately rise and fall.
proc sequencer {options} {
    global ticks en_edges clock_stops
    set wake_clocks [dict get $options wake]
    set start_clocks [dict get $options start]
    set width [dict get $options width]
    set off [dict get $options off]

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

    set state {power_on 0 wake 0 sample 0 busy 0}
    set edges {power_on {} wake {} sample {} busy {}}
    set sync {0 0 0}
    set count 0
    set en 0
    set queued 0
    foreach event $events {
        lassign $event time kind
        set next $state
        if {$kind eq "en"} {
            set en [high_at $en_edges $time]
            if {!$en && [dict get $options clear] eq "async"} {
                set next {power_on 0 wake 0 sample 0 busy 0}
                set sync {0 0 0}
                set queued 0
            }
        } elseif {!$en} {
            set next {power_on 0 wake 0 sample 0 busy 0}
            set sync {0 0 0}
            set queued 0
        } else {
            lassign $sync first second third
            set edge_seen [expr {$second && !$third}]
            set busy [dict get $state busy]
            set sync [list [high_at $tick_edges $time] $first $second]
            set span [dict get $options queue]
            if {$edge_seen && $busy && [llength $span] == 2
                    && $time > [lindex $span 0] && $time < [lindex $span 1]} {
                set queued 1
            }
            if {($edge_seen || $queued) && !$busy || $edge_seen && [dict get $options retrigger]} {
                set count 0
                set queued 0
                set next {power_on 1 wake 1 sample 0 busy 1}
            } elseif {$busy} {
                incr count
                dict set next wake [expr {$count < $wake_clocks}]
                dict set next sample [expr {$count >= $start_clocks && $count < $start_clocks + $width}]
                if {$count == $start_clocks + $width + $off} {
                    dict set next busy 0
                    dict set next power_on 0
                }
            }
        }
        foreach name {power_on wake sample busy} {
            if {[dict get $next $name] != [dict get $state $name]} {
                dict lappend edges $name [expr {$time + 0.005}]
            }
        }
        set state $next
    }
    dict set edges tick $tick_edges
    dict set edges en $en_edges
    set clock {}
    foreach rise [clock_rises $clock_stops] {
        lappend clock $rise [expr {$rise + 0.5}]
    }
    dict set edges clk $clock
    return $edges
}

proc nominal {} {
    return {wake 10 start 50 width 3 off 1 clear async retrigger 0 queue {}}
}

# TABLE
# Digital signals ramp over 2 ns centred on each edge. hold is ref + 0.45 x plus the error
# that starts at each time of errors ({time_us volts ...}).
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

proc digital_at {edges time} {
    global supply
    set value 0.0
    set high 0
    foreach edge $edges {
        if {$time < $edge - 0.001} break
        set high [expr {!$high}]
        if {$time < $edge + 0.001} {
            set fraction [expr {($time - $edge + 0.001)/0.002}]
            if {!$high} {
                set fraction [expr {1 - $fraction}]
            }
            return [expr {$supply*$fraction}]
        }
    }
    return [expr {$high ? $supply : 0.0}]
}

proc table {edges {errors {}}} {
    global levels run_end supply
    set names {power_on wake sample busy tick en clk}
    set times [list 0.0 $run_end]
    foreach name $names {
        foreach edge [dict get $edges $name] {
            lappend times [expr {$edge - 0.001}] [expr {$edge + 0.001}]
        }
    }
    foreach segment $levels {
        lappend times [lindex $segment 0] [expr {[lindex $segment 0] + 1}]
    }
    foreach {time error} $errors {
        lappend times [expr {$time - 0.001}] $time
    }
    set text "time v(dvdd) v(en) v(tick) v(clk) v(power_on) v(wake) v(sample) v(busy) v(out) v(hold) v(ref) v(level1) v(level2) v(level3) v(level4)\n"
    foreach time [lsort -real -unique $times] {
        set currents {}
        foreach index {1 2 3 4} {
            lappend currents [level_at $time $index]
        }
        lassign $currents i1 i2 i3 i4
        set x [expr {(($i1 - $i4) + ($i2 - $i3))/($i1 + $i2 + $i3 + $i4)}]
        set hold [expr {0.9 + 0.45*$x}]
        foreach {from error} $errors {
            if {$time >= $from} {
                set hold [expr {0.9 + 0.45*$x + $error}]
            }
        }
        set row [list [expr {$time*1e-6}] $supply]
        foreach name {en tick clk power_on wake sample busy} {
            lappend row [digital_at [dict get $edges $name] $time]
        }
        lappend row $hold $hold 0.9 {*}$currents
        append text [join [lmap value $row {format %.9e $value}] " "] \n
    }
    return $text
}

proc check_table {text} {
    set path [makeFile $text sequencer_case.dat]
    try {
        return [demtra::sequencer::check [demtra::sequencer::read_waveforms $path]]
    } finally {
        removeFile sequencer_case.dat
    }
}

proc failures {edges {errors {}}} {
    dict get [check_table [table $edges $errors]] failures
}

proc run_program {text} {
    global root
    set path [makeFile $text sequencer_program.dat]
    try {
        return [exec tclsh [file join $root scripts sequencer.tcl] $path 2>@1]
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

# NORMAL SEQUENCE
test sequencer-1 {a correct run gives no failure and no held error} -body {
    set result [check_table [table [sequencer [nominal]]]]
    list [dict get $result failures] [llength [dict get $result held]] \
        [format %.6f [demtra::sequencer::worst_held [dict get $result held]]]
} -result {{} 5 0.000000}

test sequencer-2 {the program prints its count and the worst held error} -body {
    set output [run_program [table [sequencer [nominal]]]]
    list [regexp -line {^failures = 0$} $output] [regexp -line {^held_error_mv = 0.0000$} $output]
} -result {1 1}

# PLANTED FAULT AND ITS RELATIVES
test sequencer-3 {power_on falling with sample fails every full frame} -body {
    set found [failures [sequencer [dict replace [nominal] off 0]]]
    list [llength $found] [string match "*power_on fell after sample by 0 clocks, not 1*" [lindex $found 0]]
} -result {5 1}

test sequencer-4 {power_on falling two clocks after sample is caught too} -body {
    set found [failures [sequencer [dict replace [nominal] off 2]]]
    list [llength $found] [string match "*by 2 clocks, not 1*" [lindex $found 0]]
} -result {5 1}

test sequencer-5 {power_on falling before sample, edges swapped, is caught} -body {
    # First frame: sample falls at 66 us and power_on at 67 us; swap them.
    set edges [sequencer [nominal]]
    set sample_fall [lindex [dict get $edges sample] 1]
    set power_fall [lindex [dict get $edges power_on] 1]
    set edges [move_edge $edges sample 1 $power_fall]
    set edges [move_edge $edges power_on 1 $sample_fall]
    set found [failures $edges]
    list [expr {[lsearch -glob $found "frame from 13.005 us: power_on fell after sample by -1 clocks*"] >= 0}] \
        [expr {[llength $found] >= 1}]
} -result {1 1}

test sequencer-6 {a sample one clock short is caught} -body {
    set found [failures [sequencer [dict replace [nominal] width 2]]]
    lsort -unique [lmap line $found {regsub {^frame from \S+ us: } $line ""}]
} -result {{sample stayed high by 2 clocks, not 3}}

test sequencer-7 {a wake pulse twice as long is caught} -body {
    set found [failures [sequencer [dict replace [nominal] wake 20]]]
    lsort -unique [lmap line $found {regsub {^frame from \S+ us: } $line ""}]
} -result {{wake stayed high by 20 clocks, not 10}}

test sequencer-8 {a sample one clock early is caught} -body {
    set found [failures [sequencer [dict replace [nominal] start 49]]]
    lsort -unique [lmap line $found {regsub {^frame from \S+ us: } $line ""}]
} -result {{sample rose after power_on by 49 clocks, not 50}}

# TICK DURING A FRAME
test sequencer-9 {a tick that restarts the frame stretches the window and is caught} -body {
    # The ticks at 110.3 and 150.3 us both restart the frame from 83 us, so wake pulses three times.
    failures [sequencer [dict replace [nominal] retrigger 1]]
} -result {{frame from 83.005 us: wake has 6 edges, not one rise and one fall}}

test sequencer-10 {a tick inside a frame that starts another one after it is caught} -body {
    # The frame from 83 us ends at 137 us, and the inner tick at 110.3 us starts one at 138 us.
    set found [failures [sequencer [dict replace [nominal] queue {100 120}]]]
    lsearch -inline -glob $found "power_on rose at 138.005 us*"
} -result {power_on rose at 138.005 us with no tick 2 or 3 clocks before it}

# EN FALLING MID-FRAME
test sequencer-11 {a clear that waits for a clock edge is caught} -body {
    set found [failures [sequencer [dict replace [nominal] clear sync]]]
    list [expr {[lsearch -glob $found "en fell at 228.300 us and power_on fell *"] >= 0}] \
        [expr {[lsearch -glob $found "en fell at 364.300 us and sample fell *"] >= 0}]
} -result {1 1}

test sequencer-12 {wake staying high after en falls is caught} -body {
    # wake falls at 233 us, after the clock's return at 232 us, instead of with en at 228.3 us.
    set edges [sequencer [nominal]]
    set index [lsearch -real [dict get $edges wake] 228.305]
    set found [failures [move_edge $edges wake $index 233.005]]
    lsearch -inline -glob $found "en fell at 228.300 us and wake*"
} -result {en fell at 228.300 us and wake fell 4.705 us later, after 2 clock edges}

test sequencer-13 {a frame that does not restart after en returns is caught} -body {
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

# GLITCHES
test sequencer-14 {a sample glitch with power_on low is caught} -body {
    set edges [sequencer [nominal]]
    dict set edges sample [lsort -real [concat [dict get $edges sample] {75.005 75.025}]]
    failures $edges
} -result {{sample rise at 75.005 us with power_on low} {sample fall at 75.025 us with power_on low}}

test sequencer-15 {a wake glitch inside a frame is caught} -body {
    set edges [sequencer [nominal]]
    dict set edges wake [lsort -real [concat [dict get $edges wake] {40.005 40.025}]]
    failures $edges
} -result {{frame from 13.005 us: wake has 4 edges, not one rise and one fall}}

# HELD VALUES
test sequencer-16 {a held value 3 mV off is caught, and one 1.5 mV off is not} -body {
    # errors start after the first frame's hold (66 us) and the second's (136 us)
    set found [failures [sequencer [nominal]] {68 0.003 138 0.0015}]
    list [llength $found] [string match "frame from 83.005 us: held 0.90300 V at x +0.000, against 0.90000 V" [lindex $found 0]]
} -result {1 1}

test sequencer-17 {the worst held error is the larger one, late in the run} -body {
    set result [check_table [table [sequencer [nominal]] {68 0.0003 138 0 208 -0.0006 300 0}]]
    format %.6f [demtra::sequencer::worst_held [dict get $result held]]
} -result 0.000600

test sequencer-18 {the worst held error is the larger one, early in the run} -body {
    set result [check_table [table [sequencer [nominal]] {0 -0.0006 68 0 208 0.0003 300 0}]]
    format %.6f [demtra::sequencer::worst_held [dict get $result held]]
} -result 0.000600

test sequencer-19 {a held value with the wrong sign of x is caught} -body {
    # 0.9 - 0.45 x in place of 0.9 + 0.45 x for the frame at x = +0.8
    set found [failures [sequencer [nominal]] {140 -0.72 210 0}]
    lsearch -inline -glob $found "frame from 153.005 us: held*"
} -result {frame from 153.005 us: held 0.54000 V at x +0.800, against 1.26000 V}

# STIMULUS THAT CANNOT SHOW A CASE
test sequencer-20 {without a cut while sample is high the check cannot run} -body {
    set saved $::en_edges
    set ::en_edges {1.01 228.3 230.3}
    try {
        check_table [table [sequencer [nominal]]]
    } finally {
        set ::en_edges $saved
    }
} -returnCodes error -result {en never fell while sample was high}

test sequencer-21 {a clock running when en falls leaves the clear unproven} -body {
    set saved $::clock_stops
    set ::clock_stops {{363.7 367.7}}
    try {
        check_table [table [sequencer [nominal]]]
    } finally {
        set ::clock_stops $saved
    }
} -returnCodes error -result {the clock was running when en fell at 228.300 us}

test sequencer-22 {without a tick inside a frame the check cannot run} -body {
    set saved $::ticks
    set ::ticks {10.3 80.3 150.3 220.3 240.3 310.3 380.3}
    try {
        check_table [table [sequencer [nominal]]]
    } finally {
        set ::ticks $saved
    }
} -returnCodes error -result {no tick arrived during a frame that ran to its end}

test sequencer-23 {a frame with no sample fails the check} -body {
    set edges [sequencer [nominal]]
    dict set edges sample [lrange [dict get $edges sample] 2 end]
    check_table [table $edges]
} -returnCodes error -result {frame from 13.005 us: no rise of sample}

test sequencer-24 {power_on that never falls fails the check} -body {
    set edges [sequencer [nominal]]
    dict set edges power_on [lrange [dict get $edges power_on] 0 end-1]
    check_table [table $edges]
} -returnCodes error -result {power_on rose at 383.005 us and never fell}

# MISSING AND GARBLED INPUT
test sequencer-25 {a missing table fails the program} -body {
    exec tclsh [file join $root scripts sequencer.tcl] [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {*no waveform table at*}

test sequencer-26 {a word in place of a number fails} -body {
    demtra::sequencer::read_waveforms [file join $cases sequencer_garbled.dat]
} -returnCodes error -match glob -result {*line 3: 'overflow' is not a number}

test sequencer-27 {a short row fails} -body {
    demtra::sequencer::read_waveforms [file join $cases sequencer_short_row.dat]
} -returnCodes error -match glob -result {*line 4: expected 16 columns, got 15}

test sequencer-28 {a table without the hold column fails} -body {
    demtra::sequencer::read_waveforms [file join $cases sequencer_no_hold.dat]
} -returnCodes error -match glob -result {*has no column v(hold)}

test sequencer-29 {a garbled table fails the program with no count} -body {
    set status [catch {exec tclsh [file join $root scripts sequencer.tcl] \
        [file join $cases sequencer_garbled.dat] 2>@1} output]
    list $status [regexp {failures =} $output]
} -result {1 0}

# RESET TEST OUTPUT
test sequencer-30 {the reset count is read} -body {
    demtra::sequencer::reset_figure "unknown: wake is x once en is low, before any clock, at 51 ns\nunknown_outputs = 1\nreset test done\n"
} -result 1

test sequencer-31 {a reset run that stops early gives no count} -body {
    demtra::sequencer::reset_figure "unknown_outputs = 0\n"
} -returnCodes error -result {the reset test did not finish}

test sequencer-32 {a reset run with no count gives none} -body {
    demtra::sequencer::reset_figure "the outputs were known before en fell, so the flops did not start unknown\n"
} -returnCodes error -result {no unknown_outputs count in the reset test's output}

# BENCH COMMAND
test sequencer-33 {the bench command fails without the signoff header} -body {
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
