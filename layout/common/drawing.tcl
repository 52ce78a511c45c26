# Coordinates are in um, rounded to the 5 nm grid.
proc grid {v} {
    return [format %.3f [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um \
        [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
    sky130::via1_draw
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um \
        [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

# Via1 on first metal, then second metal over to a via2 0.6 um away, so the
# two cuts never stack.
proc stack {x y direction} {
    via1 $x $y
    set y2 [expr {$y + 0.6 * $direction}]
    rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $y2
    via2 $x $y2
    return $y2
}

proc pin {channel net x y} {
    lappend ::pins($channel) [list $net $x $y]
}

# Place a generated cell so that its centre lands on (x, y).
proc centre {name x y} {
    select cell $name
    set b [box values]
    move e [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
    move n [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
    select clear
}

# DEVICE PLACEMENT
# The kit generator draws each device in its own guard ring.
proc place {name type x y w l nf args} {
    box position 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 {*}$args
    centre $name $x $y

    set pitch [expr {$l + 0.29}]
    set gate_gap [expr {[string match p* $type] ? 0.32 : 0.275}]
    set ring_gap [expr {[string match p* $type] ? 0.83 : 0.785}]
    set ::dev($name) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        gate_y [expr {$y + $w / 2.0 + $gate_gap}] \
        ring_x [expr {$nf / 2.0 * $pitch + 0.57}] \
        ring_y [expr {$w / 2.0 + $ring_gap}]]
}

# side -1 counts the strips from the right, for a device drawn mirrored.
proc strip_x {name k {side 1}} {
    dict with ::dev($name) {}
    return [expr {$x + $side * ($k - $nf / 2.0) * $pitch}]
}

# Gate pads joined by a first-metal bar out to the gate via on the right.
proc gate_bar {name x_end} {
    dict with ::dev($name) {}
    set left [expr {[strip_x $name 0] + 0.145 + 0.02}]
    rect m1 $left [expr {$gate_y - 0.115}] $x_end [expr {$gate_y + 0.115}]
}

# ROW DEVICE HOOKUP
# Even strips are the generator's drains, odd strips its sources. Strips of
# one net are joined by a second-metal bar, and each bar is taken to third
# metal over a strip of the other net, away from its own via1s.
proc hookup {name channel direction drain gate source body} {
    dict with ::dev($name) {}
    set nets [list $drain $source]

    if {$w >= 1.5} {
        foreach parity {0 1} bar_y {0.35 -0.35} {
            set bar_y [expr {$y + $bar_y}]
            set xs {}
            for {set k $parity} {$k <= $nf} {incr k 2} {
                via1 [strip_x $name $k] $bar_y
                lappend xs [strip_x $name $k]
            }
            set via_x [strip_x $name [expr {1 - $parity}]]
            lappend xs $via_x
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$bar_y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$bar_y + 0.15}]
            via2 $via_x $bar_y
            pin $channel [lindex $nets $parity] $via_x $bar_y
        }
    } elseif {$pitch >= 0.6} {
        foreach k {0 1} {
            set strip [strip_x $name $k]
            pin $channel [lindex $nets $k] $strip [stack $strip $y $direction]
        }
    } else {
        # At minimum length the two strips are too close for stacks side by
        # side. Each via1 takes its own half of its strip and jogs outward on
        # second metal to its via2. The far gate pad is then under the
        # first-metal minimum area, so it gets a short bar.
        foreach k {0 1} side {-1 1} {
            set strip [strip_x $name $k]
            set via_y [expr {$y + 0.3 * $side}]
            set pin_x [expr {$x + 0.47 * $side}]
            via1 $strip $via_y
            rect m2 $strip [expr {$via_y - 0.14}] $pin_x [expr {$via_y + 0.14}]
            via2 $pin_x $via_y
            pin $channel [lindex $nets $k] $pin_x $via_y
        }
        set pad_y [expr {2 * $y - $gate_y}]
        rect m1 [expr {$x - 0.2}] [expr {$pad_y - 0.115}] [expr {$x + 0.2}] [expr {$pad_y + 0.115}]
    }

    set gate_x [expr {$x + $ring_x + 0.45}]
    gate_bar $name [expr {$gate_x + 0.1}]
    pin $channel $gate $gate_x [stack $gate_x $gate_y $direction]

    set body_x [expr {$x - $ring_x - 0.45}]
    set body_y [expr {$y - $ring_y}]
    rect m1 [expr {$body_x - 0.1}] [expr {$body_y - 0.115}] [expr {$x - $ring_x + 0.2}] [expr {$body_y + 0.115}]
    pin $channel $body $body_x [stack $body_x $body_y $direction]
}

proc half_width {devices} {
    set widest 0
    foreach device $devices {
        set widest [expr {max($widest, [lindex $device 2] / 2.0)}]
    }
    return $widest
}

proc row {channel direction x y gap devices} {
    foreach device $devices {
        lassign $device name type w l nf drain gate source body
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf / 2.0 * $pitch + 0.57}]
        set x [expr {$x + $half}]
        place $name $type [grid $x] $y $w $l $nf viagb 100
        hookup $name $channel $direction $drain $gate $source $body
        set x [expr {$x + $half + $gap}]
    }
    return $x
}

# CHANNEL ROUTING
# A channel is a stack of second-metal tracks, one net a track. levels is a
# list of channel, first track y and step between tracks (negative goes down).
proc track_levels {levels} {
    set track_y [dict create]
    foreach {channel base step} $levels {
        set index 0
        foreach net $::tracks($channel) {
            dict set track_y $channel $net [expr {$base + $step * $index}]
            incr index
        }
    }
    return $track_y
}

# The nets that have a track in more than one of the channels, sorted.
proc shared_nets {channels} {
    set all {}
    foreach channel $channels {lappend all {*}$::tracks($channel)}
    set shared {}
    foreach net [lsort -unique $all] {
        set count 0
        foreach channel $channels {
            if {$net in $::tracks($channel)} {incr count}
        }
        if {$count > 1} {lappend shared $net}
    }
    return $shared
}

# Spine columns pitch um apart from left, one a net, in the order given.
proc spine_columns {spine left pitch} {
    set spine_x [dict create]
    set index 0
    foreach net $spine {
        dict set spine_x $net [expr {$left + $pitch * $index}]
        incr index
    }
    return $spine_x
}

# Every pin of a channel rises on third metal straight to its own track.
# Returns the x of each net's pins, as a dict.
proc risers {channel track_y} {
    set span [dict create]
    foreach item $::pins($channel) {
        lassign $item net x y
        set level [dict get $track_y $channel $net]
        rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
        via2 $x $level
        dict lappend span $net $x
    }
    return $span
}

# The second-metal tracks of a channel, each from margin um left of its
# leftmost pin (never right of left) to just past its rightmost pin or spine
# column; a net with neither gets a 2 um stub at left. Returns the left end
# (x, y) of each net's track, as a dict.
proc channel_tracks {channel span track_y spine_x left margin} {
    set ends [dict create]
    foreach net $::tracks($channel) {
        set xs [expr {[dict exists $span $net] ? [dict get $span $net] : {}}]
        if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
        if {$xs eq {}} {set xs [list $left [expr {$left + 2}]]}
        set level [dict get $track_y $channel $net]
        set track_left [expr {min([tcl::mathfunc::min {*}$xs], $left) - $margin}]
        rect m2 $track_left [expr {$level - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$level + 0.15}]
        dict set ends $net [list $track_left $level]
    }
    return $ends
}

# One spine column: a via2 on each of the net's tracks and third metal over
# them and over any further levels ys that the caller has already joined.
proc spine_column {net x channels track_y {ys {}}} {
    foreach channel $channels {
        if {[dict exists $track_y $channel $net]} {
            set level [dict get $track_y $channel $net]
            lappend ys $level
            via2 $x $level
        }
    }
    rect m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# A port label on second metal at the left end (x, y) of a track; args go to
# port make (a port index).
proc port_label {net x y args} {
    box values [grid $x]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.3}]]um [grid [expr {$y + 0.15}]]um
    label $net center metal2
    port make {*}$args
}
