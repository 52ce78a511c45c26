# Checks of the sequencer bench, from the waveform table that its deck wrote.
package provide demtra::sequencer 1.0

namespace eval demtra::sequencer {
    namespace export read_waveforms edges check reset_figure

    variable required {
        time v(dvdd) v(en) v(tick) v(clk) v(power_on) v(wake) v(sample) v(busy)
        v(hold) v(ref) v(level1) v(level2) v(level3) v(level4)
    }
    variable outputs {power_on wake sample busy}

    # CLOCK COUNTS OF A NORMAL FRAME
    variable wake_clocks 10
    variable sample_start_clocks 50
    variable sample_clocks 3
    variable power_off_clocks 1
    variable synchroniser_clocks {2 3}

    # TOLERANCES
    variable period 1e-6
    variable clock_delay 100e-9         ;# output edge after its clock edge
    variable clear_delay 100e-9         ;# output fall after en falls
    variable gain 0.45
    variable held_tolerance 2e-3        ;# V, twice the largest charge injection of the host gate
    variable hold_after 1e-6            ;# held value read after sample falls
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
# Result: a dict with failures (one line for each failed check) and held (frame, error in V).
# Whatever cannot be measured, or a stimulus that leaves a case out, is an error.
proc demtra::sequencer::check {waves} {
    variable outputs
    variable wake_clocks
    variable sample_start_clocks
    variable sample_clocks
    variable power_off_clocks
    variable synchroniser_clocks
    variable period
    variable clock_delay
    variable clear_delay
    variable gain
    variable held_tolerance
    variable hold_after

    set failures {}
    set held {}
    set run_end [lindex [dict get $waves time] end]

    foreach name {en tick clk power_on wake sample busy} {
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
            error "$name starts high, so the first frame cannot be told apart"
        }
    }

    # FRAMES
    set frames {}
    set rises [times_of $edges(power_on) rise]
    set falls [times_of $edges(power_on) fall]
    foreach rise $rises {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            error "power_on rose at [us $rise] us and never fell"
        }
        lappend frames [list $rise $fall]
    }

    # EN FALLING MID-FRAME
    # The clock must be stopped around the fall, so that only the asynchronous clear can act.
    set cut_while {}
    set cut_frames {}
    foreach fall $en_falls {
        set cut ""
        foreach frame $frames {
            lassign $frame rise off
            if {$rise < $fall && $off > $fall} {
                set cut $frame
            }
        }
        if {$cut eq ""} continue
        lappend cut_frames $cut
        if {[clocks $clock_rises [expr {$fall - $period}] [expr {$fall + $period}]] != 0} {
            error "the clock was running when en fell at [us $fall] us"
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
        set back [lindex [times_of [between $edges(en) $fall $run_end] rise] 0]
        if {$back eq ""} {
            error "en never returned after falling at [us $fall] us"
        }
        set next_tick ""
        foreach tick $tick_rises {
            if {$tick > $back} {
                set next_tick $tick
                break
            }
        }
        if {$next_tick eq ""} {
            error "no tick after en returned at [us $back] us"
        }
        foreach name $outputs {
            set stray [times_of [between $edges($name) $fall $next_tick] rise]
            if {[llength $stray] > 0} {
                lappend failures "$name rose at [us [lindex $stray 0]] us, after en cut the frame and before the next tick"
            }
        }
        set restarted 0
        foreach frame $frames {
            if {[clocks $clock_rises $next_tick [lindex $frame 0]] in $synchroniser_clocks} {
                set restarted 1
            }
        }
        if {!$restarted} {
            lappend failures "the tick at [us $next_tick] us after en returned started no frame"
        }
    }
    foreach name {wake sample} {
        if {$name ni $cut_while} {
            error "en never fell while $name was high"
        }
    }

    # TICKS
    # A tick while power_on is high, or en low, must be ignored. Any other tick must start a frame.
    set ignored 0
    foreach tick $tick_rises {
        set later [expr {$tick + 4*$period}]
        if {$later > $run_end} {
            error "tick at [us $tick] us too close to the end of the run"
        }
        set busy_then [level_at $edges(power_on) 0 $tick]
        set enabled [expr {[level_at $edges(en) $initial(en) $tick]
            && [llength [between $edges(en) $tick $later]] == 0}]
        if {$busy_then} {
            set frame_end ""
            foreach frame $frames {
                lassign $frame rise fall
                if {$rise <= $tick && $fall > $tick} {
                    set frame_end $fall
                    break
                }
            }
            if {$frame_end < $later && [llength [between $edges(en) $tick $frame_end]] == 0} {
                error "tick at [us $tick] us too close to the end of its frame to tell whether it was ignored"
            }
            if {$frame ni $cut_frames} {
                incr ignored
            }
        } elseif {$enabled} {
            set started 0
            foreach frame $frames {
                set count [clocks $clock_rises $tick [lindex $frame 0]]
                if {$count in $synchroniser_clocks} {
                    set started 1
                }
            }
            if {!$started} {
                lappend failures "tick at [us $tick] us with the sequencer idle started no frame"
            }
        }
    }
    if {$ignored == 0} {
        error "no tick arrived during a frame that ran to its end"
    }

    # NORMAL FRAMES
    set window [expr {$period/2}]
    set previous_fall [lindex [dict get $waves time] 0]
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
        if {$frame in $cut_frames} continue
        set label "frame from [us $rise] us"

        # One rise and one fall of each output, each just after a clock edge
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
            if {[llength $up($name)] == 0 || [llength $down($name)] == 0} {
                error "$label: no [expr {[llength $up($name)] ? "fall" : "rise"}] of $name"
            }
            if {[llength $inside] != 2} {
                lappend failures "$label: $name has [llength $inside] edges, not one rise and one fall"
                set whole 0
                continue
            }
            set up($name) [lindex $up($name) 0]
            set down($name) [lindex $down($name) 0]
            foreach edge [list $up($name) $down($name)] {
                set clock [last_before $clock_rises $edge]
                if {$clock eq "" || $edge - $clock > $clock_delay} {
                    lappend failures "$label: $name moved at [us $edge] us, not just after a clock edge"
                }
            }
        }
        if {!$whole} continue

        # Order and widths, in clock edges
        foreach {name from to expected what} [list \
            wake $up(power_on) $up(wake) 0 "rose after power_on" \
            busy $up(power_on) $up(busy) 0 "rose after power_on" \
            wake $up(wake) $down(wake) $wake_clocks "stayed high" \
            sample $up(power_on) $up(sample) $sample_start_clocks "rose after power_on" \
            sample $up(sample) $down(sample) $sample_clocks "stayed high" \
            power_on $down(sample) $down(power_on) $power_off_clocks "fell after sample" \
            busy $down(power_on) $down(busy) 0 "fell after power_on"] {
            set count [clocks $clock_rises $from $to]
            if {$count != $expected} {
                lappend failures "$label: $name $what by $count clocks, not $expected"
            }
        }

        # Held sample
        set at [expr {$down(sample) + $hold_after}]
        if {$at > $run_end} {
            error "$label: the run ends before the held value can be read"
        }
        foreach index {1 2 3 4} {
            set current($index) [value_at $waves level$index $down(sample)]
        }
        set sum [expr {$current(1) + $current(2) + $current(3) + $current(4)}]
        if {$sum <= 0} {
            error "$label: no input current"
        }
        set x [expr {(($current(1) - $current(4)) + ($current(2) - $current(3)))/$sum}]
        set expected [expr {[value_at $waves ref $down(sample)] + $gain*$x}]
        set value [value_at $waves hold $at]
        set error [expr {$value - $expected}]
        lappend held [list $rise $x $error]
        if {abs($error) > $held_tolerance} {
            lappend failures [format "%s: held %.5f V at x %+.3f, against %.5f V" $label $value $x $expected]
        }
    }
    if {[llength $held] < 3} {
        error "[llength $held] frames ran to the end, too few for the held values"
    }
    set spread {}
    foreach frame $held {
        lappend spread [format %.3f [lindex $frame 1]]
    }
    if {[llength [lsort -unique -real $spread]] < 3} {
        error "the full frames cover fewer than three values of x"
    }

    # OUTSIDE FRAMES
    foreach name {wake sample busy} {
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
    foreach frame $held {
        set error [expr {abs([lindex $frame 2])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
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
# tclsh scripts/sequencer.tcl TABLE prints the checks of one waveform table.
proc demtra::sequencer::report {path} {
    set result [check [read_waveforms $path]]
    foreach line [dict get $result failures] {
        puts "failed: $line"
    }
    foreach frame [dict get $result held] {
        lassign $frame rise x error
        puts [format "frame from %s us, x %+.3f: held value off by %.3f mV" [us $rise] $x [expr {$error*1e3}]]
    }
    puts [format "held_error_mv = %.4f" [expr {1e3*[worst_held [dict get $result held]]}]]
    puts "failures = [llength [dict get $result failures]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/sequencer.tcl TABLE"
        exit 2
    }
    if {[catch {demtra::sequencer::report [lindex $argv 0]} message]} {
        puts stderr "sequencer: $message"
        exit 1
    }
}
