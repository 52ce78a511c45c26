# Checks of the sequencer bench, from the waveform table that its deck wrote.
package provide demtra::sequencer 1.0

namespace eval demtra::sequencer {
    namespace export read_waveforms edges check reset_figure rtl_parameter held_line axis_settle_failures

    variable required {
        time v(dvdd) v(en) v(tick) v(both) v(clk) v(power_on) v(wake) v(sample) v(busy) v(axis)
        v(out) v(hold) v(ref) v(level1) v(level2) v(level3) v(level4)
    }
    variable outputs {power_on wake sample busy axis}

    # CLOCK COUNTS OF A FRAME
    variable wake_clocks 10
    variable sample_start_clocks 50
    variable sample_clocks 3
    variable axis_clocks 1              ;# axis rise after the x sample falls
    variable power_off_clocks 1
    variable synchroniser_clocks {2 3}

    # The axis settle row covers 11 clocks, so the RTL must declare exactly that many.
    variable axis_settle_clocks 11

    # TOLERANCES
    variable period 1e-6
    variable clock_delay 100e-9         ;# output edge after its clock edge
    variable clear_delay 100e-9         ;# output fall after en falls
    variable release_window 5e-9        ;# en rise this close to a clock edge
    variable gain 0.45
    variable held_tolerance 2e-3        ;# V, twice the largest charge injection of the host gate
    variable hold_after 1e-6            ;# held value read after sample falls
    variable out_before 100e-9          ;# out read before the y sample falls, clear of its edge kick
}

# WAVEFORM TABLE
# wrdata with wr_singlescale and wr_vecnames: a line of names, then one row of numbers per time point.
proc demtra::sequencer::read_waveforms {path} {
    variable required
    if {![file readable $path]} {
        error "no waveform table at $path"
    }
    set handle [open $path r]
    try {
        if {[gets $handle header] < 0} {
            error "$path is empty"
        }
        set names [regexp -all -inline {\S+} $header]
        foreach name $required {
            if {$name ni $names} {
                error "$path has no column $name"
            }
        }
        set count [llength $names]
        set columns [lrepeat $count {}]
        set number 1
        set previous -Inf
        while {[gets $handle text] >= 0} {
            incr number
            if {[string trim $text] eq ""} continue
            set row [regexp -all -inline {\S+} $text]
            if {[llength $row] != $count} {
                error "$path line $number: expected $count columns, got [llength $row]"
            }
            foreach value $row {
                if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                    error "$path line $number: '$value' is not a number"
                }
            }
            set time [lindex $row 0]
            if {$time < $previous} {
                error "$path line $number: time runs backwards"
            }
            set previous $time
            for {set index 0} {$index < $count} {incr index} {
                lset columns $index end+1 [lindex $row $index]
            }
        }
    } finally {
        close $handle
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds no waveform"
    }
    set waves {}
    foreach name $names column $columns {
        dict set waves [string map {v( "" ) ""} $name] $column
    }
    return $waves
}

# EDGES
# Crossings of half the supply, interpolated, as {time rise|fall} in time order.
proc demtra::sequencer::edges {waves name} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set supplies [dict get $waves dvdd]
    set result {}
    set high [expr {[lindex $values 0] > [lindex $supplies 0]/2.0}]
    set last_time [lindex $times 0]
    set last_level [expr {[lindex $values 0] - [lindex $supplies 0]/2.0}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] supply [lrange $supplies 1 end] {
        set level [expr {$value - $supply/2.0}]
        set now [expr {$level > 0}]
        if {$now != $high} {
            set crossing [expr {$last_time + ($time - $last_time)*$last_level/($last_level - $level)}]
            lappend result [list $crossing [expr {$now ? "rise" : "fall"}]]
            set high $now
        }
        set last_time $time
        set last_level $level
    }
    return $result
}

proc demtra::sequencer::times_of {edges direction} {
    set result {}
    foreach edge $edges {
        if {[lindex $edge 1] eq $direction} {
            lappend result [lindex $edge 0]
        }
    }
    return $result
}

proc demtra::sequencer::between {edges from to} {
    set result {}
    foreach edge $edges {
        if {[lindex $edge 0] > $from && [lindex $edge 0] <= $to} {
            lappend result $edge
        }
    }
    return $result
}

proc demtra::sequencer::level_at {edges initial time} {
    set high $initial
    foreach edge $edges {
        if {[lindex $edge 0] > $time} break
        set high [expr {[lindex $edge 1] eq "rise"}]
    }
    return $high
}

# Clock rises in (from, to], negative when to comes first.
proc demtra::sequencer::clocks {rises from to} {
    if {$to < $from} {
        return [expr {-[clocks $rises $to $from]}]
    }
    set count 0
    foreach rise $rises {
        if {$rise > $from && $rise <= $to} {
            incr count
        }
    }
    return $count
}

proc demtra::sequencer::last_before {times time} {
    set found ""
    foreach candidate $times {
        if {$candidate > $time} break
        set found $candidate
    }
    return $found
}

proc demtra::sequencer::first_after {times time} {
    foreach candidate $times {
        if {$candidate > $time} {
            return $candidate
        }
    }
    return ""
}

# The frame with power_on high at time, or none.
proc demtra::sequencer::frame_at {frames time} {
    foreach frame $frames {
        if {[lindex $frame 0] <= $time && [lindex $frame 1] > $time} {
            return $frame
        }
    }
    return ""
}

# The frame whose power_on rose 2 or 3 clocks after the tick, or none.
proc demtra::sequencer::started_by {frames rises tick} {
    variable synchroniser_clocks
    foreach frame $frames {
        if {[clocks $rises $tick [lindex $frame 0]] in $synchroniser_clocks} {
            return $frame
        }
    }
    return ""
}

proc demtra::sequencer::value_at {waves name time} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "no $name at [us $time] us, outside the run"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0)*($time - $t0)/($t1 - $t0)}]
}

proc demtra::sequencer::us {time} {
    format %.3f [expr {$time*1e6}]
}

# CHECKS
# Result: a dict with failures (one line for each failed check) and held ({frame phase
# coordinate error}, the error in V). axis_settle is the RTL's AXIS_SETTLE. A check that cannot
# be judged, such as a case the run leaves out, is a failure that begins with "unproven".
proc demtra::sequencer::check {waves axis_settle} {
    variable outputs
    variable wake_clocks
    variable sample_start_clocks
    variable sample_clocks
    variable axis_clocks
    variable power_off_clocks
    variable synchroniser_clocks
    variable period
    variable clock_delay
    variable clear_delay
    variable release_window
    variable gain
    variable held_tolerance
    variable hold_after
    variable out_before

    if {![string is digit -strict $axis_settle]} {
        error "AXIS_SETTLE '$axis_settle' is not a whole number of clocks"
    }
    set x_clocks [expr {$sample_start_clocks + $sample_clocks + $power_off_clocks}]
    set two_axis_clocks [expr {$x_clocks + $axis_clocks + $axis_settle + $sample_clocks}]

    set failures {}
    set held {}
    set run_end [lindex [dict get $waves time] end]

    foreach name {en tick both clk power_on wake sample busy axis} {
        set edges($name) [edges $waves $name]
        set initial($name) [expr {[lindex [dict get $waves $name] 0] > [lindex [dict get $waves dvdd] 0]/2.0}]
    }
    set clock_rises [times_of $edges(clk) rise]
    set tick_rises [times_of $edges(tick) rise]
    set en_falls [times_of $edges(en) fall]
    if {[llength $clock_rises] < 2} {
        error "the clock has no edges"
    }
    foreach name $outputs {
        if {$initial($name)} {
            lappend failures "unproven: $name starts high, so the first frame cannot be told apart"
        }
    }

    # FRAMES
    set frames {}
    set rises [times_of $edges(power_on) rise]
    set falls [times_of $edges(power_on) fall]
    foreach rise $rises {
        set fall [first_after $falls $rise]
        if {$fall eq ""} {
            lappend failures "power_on rose at [us $rise] us and never fell"
            continue
        }
        lappend frames [list $rise $fall]
    }

    # MODE OF EACH FRAME
    # both as it stood at the frame's tick. A change between the tick and the start leaves it open.
    set modes {}
    foreach frame $frames {
        set rise [lindex $frame 0]
        set tick [last_before $tick_rises $rise]
        set from [expr {($tick eq "" ? $rise : $tick) - $period}]
        set moved [between $edges(both) $from [expr {$rise + $period}]]
        if {[llength $moved] > 0} {
            lappend failures "unproven: both moved at [us [lindex $moved 0 0]] us, too close to the start of the frame from [us $rise] us to tell its mode"
            dict set modes $frame open
        } else {
            dict set modes $frame [level_at $edges(both) $initial(both) $rise]
        }
    }

    # EN FALLING MID-FRAME
    # The clock must be stopped around the fall, so that only the asynchronous clear can act.
    set cut_while {}
    set cut_frames {}
    foreach fall $en_falls {
        set cut [frame_at $frames $fall]
        if {$cut eq ""} continue
        lappend cut_frames $cut
        if {[clocks $clock_rises [expr {$fall - $period}] [expr {$fall + $period}]] != 0} {
            lappend failures "unproven: the clock was running when en fell at [us $fall] us"
        }
        foreach name $outputs {
            if {![level_at $edges($name) 0 $fall]} continue
            lappend cut_while $name
            set drop [lindex [times_of [between $edges($name) $fall $run_end] fall] 0]
            if {$drop eq ""} {
                lappend failures "en fell at [us $fall] us and $name never fell"
            } elseif {$drop - $fall > $clear_delay} {
                set count [clocks $clock_rises $fall $drop]
                lappend failures "en fell at [us $fall] us and $name fell [us [expr {$drop - $fall}]] us later, after $count clock edges"
            }
        }

        # After the cut, nothing may rise before the next tick.
        set back [first_after [times_of $edges(en) rise] $fall]
        if {$back eq ""} {
            lappend failures "unproven: en never returned after falling at [us $fall] us"
            continue
        }
        set next_tick [first_after $tick_rises $back]
        if {$next_tick eq ""} {
            lappend failures "unproven: no tick after en returned at [us $back] us"
            continue
        }
        foreach name $outputs {
            set stray [times_of [between $edges($name) $fall $next_tick] rise]
            if {[llength $stray] > 0} {
                lappend failures "$name rose at [us [lindex $stray 0]] us, after en cut the frame and before the next tick"
            }
        }
        if {[started_by $frames $clock_rises $next_tick] eq ""} {
            lappend failures "the tick at [us $next_tick] us after en returned started no frame"
        }
    }
    foreach name {wake sample axis} {
        if {$name ni $cut_while} {
            lappend failures "unproven: en never fell while $name was high"
        }
    }

    # EN RETURNING NEXT TO A CLOCK EDGE
    # The release of the clear is not timed, so with tick low it must leave the idle state alone
    # and let the next tick start a whole frame. It is shown on both sides of an edge.
    set released {}
    foreach back [times_of $edges(en) rise] {
        set edge ""
        foreach rise $clock_rises {
            if {abs($rise - $back) <= $release_window} {
                set edge $rise
            }
        }
        if {$edge eq ""} continue
        lappend released [expr {$edge > $back ? "before" : "after"}]
        set next_tick [first_after $tick_rises $back]
        if {$next_tick eq ""} {
            lappend failures "unproven: no tick after en returned at [us $back] us"
            continue
        }
        set until $next_tick
        set next_fall [first_after $en_falls $back]
        if {$next_fall ne "" && $next_fall < $until} {
            set until $next_fall
        }
        foreach name $outputs {
            set stray [times_of [between $edges($name) $back $until] rise]
            if {[llength $stray] > 0} {
                lappend failures "$name rose at [us [lindex $stray 0]] us, after en returned next to a clock edge at [us $back] us"
            }
        }
        set frame [started_by $frames $clock_rises $next_tick]
        if {$frame eq ""} {
            lappend failures "the tick at [us $next_tick] us after en returned next to a clock edge started no frame"
        } elseif {[llength [between $edges(en) {*}$frame]] > 0} {
            lappend failures "unproven: the frame from [us [lindex $frame 0]] us after en returned at [us $back] us was cut, so it cannot show a whole frame"
        }
    }
    foreach side {before after} {
        if {$side ni $released} {
            lappend failures "unproven: en never returned within [format %.0f [expr {$release_window*1e9}]] ns $side a clock edge"
        }
    }

    # TICKS
    # A tick while power_on is high, or en low, must be ignored. Any other tick must start a frame.
    set ignored {}
    foreach tick $tick_rises {
        set later [expr {$tick + 4*$period}]
        if {$later > $run_end} {
            lappend failures "unproven: tick at [us $tick] us too close to the end of the run"
            continue
        }
        set enabled [expr {[level_at $edges(en) $initial(en) $tick]
            && [llength [between $edges(en) $tick $later]] == 0}]
        set within [frame_at $frames $tick]
        if {$within ne ""} {
            set end [lindex $within 1]
            if {$end < $later && [llength [between $edges(en) $tick $end]] == 0} {
                lappend failures "unproven: tick at [us $tick] us too close to the end of its frame to tell whether it was ignored"
            } elseif {$within ni $cut_frames} {
                lappend ignored [dict get $modes $within]
            }
        } elseif {$enabled && [started_by $frames $clock_rises $tick] eq ""} {
            lappend failures "tick at [us $tick] us with the sequencer idle started no frame"
        }
    }
    if {0 ni $ignored} {
        lappend failures "unproven: no tick arrived during an x-only frame that ran to its end"
    }
    if {1 ni $ignored} {
        lappend failures "unproven: no tick arrived during a two-axis frame that ran to its end"
    }

    # MODE CHANGES
    # both must rise inside an x-only frame and fall inside a two-axis one, each running to its
    # end and followed by a whole frame, so that the change can be seen to wait for it.
    set changes {}
    foreach edge $edges(both) {
        lassign $edge time direction
        set within [frame_at $frames $time]
        if {$within eq "" || $within in $cut_frames || [dict get $modes $within] eq "open"} continue
        if {($direction eq "rise") == [dict get $modes $within]} continue
        set after [lindex $frames [expr {[lsearch -exact $frames $within] + 1}]]
        if {$after ne "" && $after ni $cut_frames} {
            lappend changes $direction
        }
    }
    if {"rise" ni $changes} {
        lappend failures "unproven: both never rose inside an x-only frame that ran to its end before a whole frame"
    }
    if {"fall" ni $changes} {
        lappend failures "unproven: both never fell inside a two-axis frame that ran to its end before a whole frame"
    }

    # WHOLE FRAMES
    set window [expr {$period/2}]
    set previous_fall [lindex [dict get $waves time] 0]
    set two_axis_frames 0
    foreach frame $frames next [lrange $frames 1 end] {
        lassign $frame rise fall
        set earliest $previous_fall
        set previous_fall [expr {$fall + $window}]
        set latest [expr {$next eq "" ? $run_end : [lindex $next 0] - $window}]
        set tick [last_before $tick_rises $rise]
        if {$tick eq "" || [clocks $clock_rises $tick $rise] ni $synchroniser_clocks} {
            lappend failures "power_on rose at [us $rise] us with no tick 2 or 3 clocks before it"
            continue
        }
        if {$frame in $cut_frames || [dict get $modes $frame] eq "open"} continue
        set two [dict get $modes $frame]
        if {$two} {
            incr two_axis_frames
        }
        set label "[expr {$two ? "two-axis" : "x-only"}] frame from [us $rise] us"
        set counts [dict create power_on 2 wake 2 busy 2 sample [expr {$two ? 4 : 2}] axis [expr {$two ? 2 : 0}]]

        # Edges of each output, each just after a clock edge
        # An output that rises before power_on or falls after it is taken up to the frames on either side.
        set whole 1
        foreach name $outputs {
            set inside [between $edges($name) [expr {$rise - $window}] [expr {$fall + $window}]]
            if {[lindex $inside 0 1] eq "fall"} {
                set before [lindex [between $edges($name) $earliest [expr {$rise - $window}]] end]
                if {[lindex $before 1] eq "rise"} {
                    set inside [linsert $inside 0 $before]
                }
            }
            if {[lindex $inside end 1] eq "rise"} {
                set after [lindex [between $edges($name) [expr {$fall + $window}] $latest] 0]
                if {[lindex $after 1] eq "fall"} {
                    lappend inside $after
                }
            }
            set up($name) [times_of $inside rise]
            set down($name) [times_of $inside fall]
            set count [dict get $counts $name]
            if {$count == 0} {
                if {[llength $inside] > 0} {
                    lappend failures "$label: $name has [llength $inside] edges, and must stay low"
                    set whole 0
                }
                continue
            }
            if {[llength $up($name)] == 0 || [llength $down($name)] == 0} {
                lappend failures "$label: no [expr {[llength $up($name)] ? "fall" : "rise"}] of $name"
                set whole 0
                continue
            }
            if {[llength $inside] != $count} {
                set wanted [expr {$count == 2 ? "one rise and one fall" : "two rises and two falls"}]
                lappend failures "$label: $name has [llength $inside] edges, not $wanted"
                set whole 0
                continue
            }
            foreach edge [concat $up($name) $down($name)] {
                set clock [last_before $clock_rises $edge]
                if {$clock eq "" || $edge - $clock > $clock_delay} {
                    lappend failures "$label: $name moved at [us $edge] us, not just after a clock edge"
                }
            }
        }
        if {!$whole} continue

        # Order and widths, in clock edges
        set on [lindex $up(power_on) 0]
        set off [lindex $down(power_on) 0]
        lassign $up(sample) x_start y_start
        lassign $down(sample) x_end y_end
        set steps [list \
            wake $on [lindex $up(wake) 0] 0 "rose after power_on" \
            busy $on [lindex $up(busy) 0] 0 "rose after power_on" \
            wake [lindex $up(wake) 0] [lindex $down(wake) 0] $wake_clocks "stayed high" \
            sample $on $x_start $sample_start_clocks "rose after power_on" \
            sample $x_start $x_end $sample_clocks "stayed high"]
        if {$two} {
            lappend steps \
                axis $x_end [lindex $up(axis) 0] $axis_clocks "rose after the x sample fell" \
                sample [lindex $up(axis) 0] $y_start $axis_settle "rose for y after axis" \
                sample $y_start $y_end $sample_clocks "stayed high for y" \
                power_on $y_end $off $power_off_clocks "fell after the y sample" \
                axis $off [lindex $down(axis) 0] 0 "fell after power_on" \
                power_on $on $off $two_axis_clocks "stayed high"
        } else {
            lappend steps \
                power_on $x_end $off $power_off_clocks "fell after sample" \
                power_on $on $off $x_clocks "stayed high"
        }
        lappend steps busy $off [lindex $down(busy) 0] 0 "fell after power_on"
        foreach {name from to expected what} $steps {
            set count [clocks $clock_rises $from $to]
            if {$count != $expected} {
                lappend failures "$label: $name $what by $count clocks, not $expected"
            }
        }

        # Held samples
        # The x hold is read before the y sample can reach the capacitor.
        set at [expr {$x_end + $hold_after}]
        if {$at > $run_end || ($two && $at >= $y_start)} {
            lappend failures "unproven: $label: the x hold cannot be read before the next sample or the end of the run"
            continue
        }
        foreach index {1 2 3 4} {
            set current($index) [value_at $waves level$index $x_end]
        }
        set sum [expr {$current(1) + $current(2) + $current(3) + $current(4)}]
        if {$sum <= 0} {
            lappend failures "unproven: $label: no input current"
            continue
        }
        set x [expr {(($current(1) - $current(4)) + ($current(2) - $current(3)))/$sum}]
        set y [expr {(($current(1) - $current(2)) + ($current(4) - $current(3)))/$sum}]
        set expected [expr {[value_at $waves ref $x_end] + $gain*$x}]
        set value [value_at $waves hold $at]
        lappend held [list $rise x $x [expr {$value - $expected}]]
        if {abs($value - $expected) > $held_tolerance} {
            lappend failures [format "%s: held %.5f V at x %+.3f, against %.5f V" $label $value $x $expected]
        }
        if {!$two} continue
        set at [expr {$y_end + $hold_after}]
        if {$at > $run_end} {
            lappend failures "unproven: $label: the run ends before the y hold can be read"
            continue
        }
        set expected [expr {[value_at $waves ref $y_end] + $gain*$y}]
        set value [value_at $waves hold $at]
        lappend held [list $rise y $y [expr {$value - $expected}]]
        if {abs($value - $expected) > $held_tolerance} {
            lappend failures [format "%s: held %.5f V at y %+.3f, against %.5f V" $label $value $y $expected]
        }
    }
    set spread {}
    foreach entry $held {
        if {[lindex $entry 1] eq "x"} {
            lappend spread [format %.3f [lindex $entry 2]]
        }
    }
    if {[llength $spread] < 3} {
        lappend failures "unproven: [llength $spread] frames ran to the end, too few for the held values"
    } elseif {[llength [lsort -unique -real $spread]] < 3} {
        lappend failures "unproven: the whole frames cover fewer than three values of x"
    }
    if {$two_axis_frames < 2} {
        lappend failures "unproven: $two_axis_frames two-axis frames ran to the end, too few"
    }

    # OUTSIDE FRAMES
    foreach name {wake sample busy axis} {
        foreach edge $edges($name) {
            set time [lindex $edge 0]
            set inside 0
            foreach frame $frames {
                lassign $frame rise fall
                if {$time > $rise - $window && $time < $fall + $window} {
                    set inside 1
                }
            }
            if {!$inside} {
                lappend failures "$name [lindex $edge 1] at [us $time] us with power_on low"
            }
        }
    }

    return [dict create failures $failures held $held]
}

proc demtra::sequencer::worst_held {held} {
    if {[llength $held] == 0} {
        error "no held values"
    }
    set worst 0.0
    foreach entry $held {
        set error [expr {abs([lindex $entry 3])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

proc demtra::sequencer::held_line {entry} {
    lassign $entry rise phase coordinate error
    format "frame from %s us, %s %+.3f: held value off ref + 0.45 V %s by %.3f mV" \
        [us $rise] $phase $coordinate $phase [expr {$error*1e3}]
}

# RTL PARAMETER
# The default of an integer parameter, as the module declares it.
proc demtra::sequencer::rtl_parameter {path name} {
    if {![file readable $path]} {
        error "no RTL at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline -line "^\\s*parameter\\s+int\\s+$name\\s*=\\s*(\[^,/\\s\]+)" $text]
    if {[llength $found] == 0} {
        error "$path declares no parameter $name"
    }
    if {[llength $found] > 2} {
        error "$path declares $name more than once"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        error "$name in $path is '$value', not a whole number"
    }
    return [scan $value %d]
}

# PINNED AXIS SETTLE
# A list with one failure when the RTL's AXIS_SETTLE differs from the pinned one, or empty.
proc demtra::sequencer::axis_settle_failures {rtl_value} {
    variable axis_settle_clocks
    if {![string is digit -strict $rtl_value]} {
        error "AXIS_SETTLE '$rtl_value' is not a whole number of clocks"
    }
    if {$rtl_value != $axis_settle_clocks} {
        return [list "AXIS_SETTLE of the RTL is $rtl_value clocks, not the $axis_settle_clocks that the axis settle row covers"]
    }
    return {}
}

# RESET TEST OUTPUT
# The Icarus testbench prints its count and then a closing line; without both the run is void.
proc demtra::sequencer::reset_figure {text} {
    if {![regexp -line {^unknown_outputs = (\d+)\s*$} $text -> count]} {
        error "no unknown_outputs count in the reset test's output"
    }
    if {![regexp -line {^reset test done\s*$} $text]} {
        error "the reset test did not finish"
    }
    return $count
}

# STAND-ALONE USE
# tclsh scripts/sequencer.tcl TABLE [AXIS_SETTLE] prints the checks of one waveform table,
# with AXIS_SETTLE from the RTL unless it is given.
proc demtra::sequencer::report {path axis_settle} {
    set result [check [read_waveforms $path] $axis_settle]
    foreach line [dict get $result failures] {
        puts "failed: $line"
    }
    foreach entry [dict get $result held] {
        puts [held_line $entry]
    }
    if {[llength [dict get $result held]] > 0} {
        puts [format "held_error_mv = %.4f" [expr {1e3*[worst_held [dict get $result held]]}]]
    }
    puts "failures = [llength [dict get $result failures]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: tclsh scripts/sequencer.tcl TABLE \[AXIS_SETTLE\]"
        exit 2
    }
    if {[catch {
        if {[llength $argv] == 2} {
            set axis_settle [lindex $argv 1]
        } else {
            set rtl [file join [file dirname [file dirname [file normalize [info script]]]] rtl demtra_sequencer.sv]
            set axis_settle [demtra::sequencer::rtl_parameter $rtl AXIS_SETTLE]
        }
        demtra::sequencer::report [lindex $argv 0] $axis_settle
    } message]} {
        puts stderr "sequencer: $message"
        exit 1
    }
}
