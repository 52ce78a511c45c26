# LOOP DEVICE SIZE
# Total width and finger count of MA and MB. Each device is drawn as two
# halves, so both finger counts must be even, and both must give the same
# finger width because the halves share one row.
set ma_width 1400
set ma_fingers 28
set mb_width 700
set mb_fingers 14
set loop_length 0.5

# SA FOLLOWER COMPENSATION
# Side of each of the two cap_mim_m3_1 plates (um) and length of the
# res_high_po_0p35 nulling resistor (um).
set follower_cap 22.3
set follower_res 200

# Start from an empty cell, never from a .mag left in the run folder.
drc off
snap internal
file delete -force demtra_normalizer.mag
load demtra_normalizer

# DRAWING HELPERS
# Shared with the other drawn cells. make runs Magic with DEMTRA_ROOT set to the project.
source [file join $::env(DEMTRA_ROOT) layout common drawing.tcl]

# LOOP ARRAY
# Each pair is drawn MA MB MB MA from halves, the right two mirrored, so the
# pair shares one centroid. Every half has its own n-well and tap ring.
set finger_width [expr {double($ma_width) / $ma_fingers}]
if {$ma_fingers % 2 || $mb_fingers % 2 || $finger_width != double($mb_width) / $mb_fingers} {
    error "MA and MB need even finger counts and one finger width"
}
set half_fingers [dict create a [expr {$ma_fingers / 2}] b [expr {$mb_fingers / 2}]]
set loop_pitch [expr {$loop_length + 0.29}]
foreach role {a b} {
    dict set loop_ring_x $role [expr {[dict get $half_fingers $role] / 2.0 * $loop_pitch + 0.57}]
}
set loop_ring_y [expr {$finger_width / 2.0 + 0.83}]
set loop_top [expr {$loop_ring_y + 0.265}]

set bus_y [dict create sa [expr {$finger_width / 4.0}] itail 0]
foreach pair {1 2 3 4} {
    dict set bus_y mbc$pair [expr {-$finger_width * $pair / 10.0}]
}

# Channel above the array, first the gate tracks
set channel_w [expr {$loop_top + 1.5}]
set tracks(w) {g1 g2 g3 g4 wake inorm avss wp1 wp2 wp3 wp4}

set slot 0
set x 0
set bus_x [dict create]
foreach pair {1 2 3 4} {
    foreach role {a b b a} side {1 1 -1 -1} {
        set name x${role}m${pair}_$slot
        set fingers [dict get $half_fingers $role]
        set ring_x [dict get $loop_ring_x $role]
        if {$slot > 0} {
            set x [grid [expr {$x + $previous_ring_x + $ring_x + 1.93}]]
        }
        if {$role eq "a" && $side > 0} {dict set pair_left $pair [expr {$x - $ring_x}]}
        place $name pfet_01v8_hvt $x 0 $finger_width $loop_length $fingers viagl 100 viagr 100
        if {$side < 0} {
            select cell $name
            sideways
            select clear
        }
        # Bars over the gate pads at both ends, since a single pad is under
        # the first-metal minimum area at L 0.35. The top bar also covers the
        # outer strips, which MA ties to its gate.
        set gate_y [dict get $dev($name) gate_y]
        foreach bar_y [list $gate_y [expr {-$gate_y}]] {
            rect m1 [expr {$x - $fingers / 2.0 * $loop_pitch - 0.115}] [expr {$bar_y - 0.115}] \
                [expr {$x + $fingers / 2.0 * $loop_pitch + 0.115}] [expr {$bar_y + 0.115}]
        }
        set track_y [expr {$channel_w + 0.8 * [lsearch $tracks(w) g$pair]}]
        rect m1 [expr {$x - 0.15}] $gate_y [expr {$x + 0.15}] $track_y
        via1 $x $track_y
        lappend stub(g$pair) $x

        if {$role eq "a"} {
            set source_net sa
            for {set k 0} {$k <= $fingers} {incr k 2} {
                set strip [strip_x $name $k $side]
                rect m1 [expr {$strip - 0.115}] [expr {$finger_width / 2.0 - 0.1}] [expr {$strip + 0.115}] $gate_y
            }
        } else {
            set source_net itail
            set drain_net mbc$pair
            for {set k 0} {$k <= $fingers} {incr k 2} {
                via1 [strip_x $name $k $side] [dict get $bus_y $drain_net]
            }
            dict lappend bus_x $drain_net [strip_x $name 0 $side] [strip_x $name $fingers $side]
        }
        for {set k 1} {$k <= $fingers} {incr k 2} {
            via1 [strip_x $name $k $side] [dict get $bus_y $source_net]
        }
        via1 [expr {$x - $ring_x}] [dict get $bus_y $source_net]
        via1 [expr {$x + $ring_x}] [dict get $bus_y $source_net]
        dict lappend bus_x $source_net [expr {$x - $ring_x}] [expr {$x + $ring_x}]
        set previous_ring_x $ring_x
        incr slot
    }
}
set array_left [expr {-[dict get $loop_ring_x a] - 0.965}]
set array_right [expr {$x + [dict get $loop_ring_x a] + 0.965}]

# PULL-DOWN ROW
# Above the gate tracks, each pair of devices over its own loop pair.
set row_w_y [expr {$channel_w + 0.8 * [llength $tracks(w)] + 3.5}]
foreach pair {1 2 3 4} {
    row w -1 [dict get $pair_left $pair] $row_w_y 2.2 [list \
        [list xwp$pair nfet_01v8 0.42 1 1 g$pair wake wp$pair avss] \
        [list xwn$pair nfet_01v8 2 4 5 wp$pair inorm avss avss]]
}

# PMOS ROW
set tracks(p) {power_on avdd power_on_b vint vb follower_drain sa follower_gate itail wake_b vcp vcn q1 q2 p34 sum mbc1 mbc2 mbc3 mbc4 avss mbd1 mbd2 mbd3 mbd4}
set channel_p [expr {-$loop_top - 1.5}]

set devices {
    {xhdr pfet_01v8 4 0.5 2 vint power_on_b avdd avdd}
    {xpvb pfet_01v8 0.42 8 1 vb vb vint vint}
    {xps pfet_01v8 4 1 1 follower_drain vb sa sa}
    {xpp pfet_01v8 2 1 1 sa follower_gate vint vint}
    {xwsb pfet_01v8 2 0.5 1 itail wake_b sa vint}
    {xpcp pfet_01v8 0.42 4 1 vcp vcp vint vint}
    {xpcn pfet_01v8 0.42 4 1 vcn vcp vint vint}
}
# I34 mirror and its cascodes interdigitated, unit by unit
foreach unit {1 2 3} {
    lappend devices [list xq1_$unit pfet_01v8 25 0.5 2 q1 p34 vint vint]
    lappend devices [list xq2_$unit pfet_01v8 25 0.5 2 q2 p34 vint vint]
}
foreach unit {1 2 3} {
    lappend devices [list xq1c_$unit pfet_01v8 25 0.5 2 p34 vcp q1 vint]
    lappend devices [list xq2c_$unit pfet_01v8 25 0.5 2 sum vcp q2 vint]
}
# MB drain cascodes side by side at the right end, each in its own itail n-well
foreach pair {1 2 3 4} {
    lappend devices [list xmc$pair pfet_01v8_hvt 10 0.5 2 mbd$pair avss mbc$pair itail]
}
set row_p_half [expr {[half_width $devices] + 1.2}]
set row_p_y [expr {$channel_p - 0.8 * ([llength $tracks(p)] - 1) - 1.5 - $row_p_half}]
set row_p_right [row p 1 $array_left $row_p_y 2.2 $devices]

# NMOS ROW
set devices {
    {xclp nfet_01v8 0.42 1 1 vint power_on_b avss avss}
    {xnd nfet_01v8 2 4 1 inorm inorm avss avss}
    {xnfs nfet_01v8 2 4 1 follower_drain inorm avss avss}
    {xnvb nfet_01v8 2 4 1 vb inorm avss avss}
    {xnvp nfet_01v8 2 4 1 vcp inorm avss avss}
    {xncn nfet_01v8 0.42 7 1 vcn vcn avss avss}
}
# Fold mirrors and their cascodes as single-finger units, placed A B B A
foreach {first second top} {1 2 d12 3 4 d34} {
    set output [dict get {2 sum 4 p34} $second]
    foreach unit {1 1 2 2} device [list $first $second $second $first] {
        set drain [expr {$device == $first ? $top : $output}]
        lappend devices [list xf${device}c_$unit nfet_01v8 2 1 1 $drain vcn f$device avss]
    }
    foreach unit {1 1 2 2} device [list $first $second $second $first] {
        lappend devices [list xf${device}_$unit nfet_01v8 4 4 1 f$device $top avss avss]
    }
}
# Pairing switches beyond the fold mirrors, one per MB drain and one more for
# MB2 and MB4, which change sides with axis
foreach {name drain gate source} {
    xs1 mbd1 avdd d12
    xs2x mbd2 axis_b d12
    xs2y mbd2 axis d34
    xs3 mbd3 avdd d34
    xs4x mbd4 axis_b d34
    xs4y mbd4 axis d12
} {
    lappend devices [list $name nfet_01v8 1 0.15 1 $drain $gate $source avss]
}
set row_n_top [expr {[half_width $devices] + 0.9}]
set row_n_bottom [expr {[half_width $devices] + 1.6}]
set row_n_y [expr {$row_p_y - $row_p_half - 2.5 - $row_n_top}]
set row_n_right [row n -1 $array_left $row_n_y 2.2 $devices]
# axis and axis_b take the top two tracks, away from the MB drains and the
# mirror nodes, because their edges would kick any neighbour.
set tracks(n) {axis axis_b avss inorm vint power_on_b follower_drain vb vcp vcn f1 d12 f2 sum f3 d34 f4 p34 avdd mbd1 mbd2 mbd3 mbd4 sa zero}
set channel_n [expr {$row_n_y - $row_n_bottom - 1.5}]

# FOLLOWER CAPACITOR
# Two plates side by side over the middle of the loop array, where there is
# no third metal. Both top plates (follower_drain) are joined by a fourth
# metal bar above the pair, both bottom plates (zero) by one below, through
# the generator's bottom plate strips, and each bar runs out to the spine.
set cap_x [expr {($array_left + $array_right) / 2.0}]
box position 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc w $follower_cap l $follower_cap nx 2
select cell xcc
set b [box values]
move e [expr {round($cap_x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
move n [expr {-([lindex $b 1] + [lindex $b 3]) / 2}]i
select clear

set cap_left [expr {$cap_x - $follower_cap - 2.46}]
set cap_half [expr {$follower_cap / 2.0}]
set plate_y [dict create follower_drain [expr {$cap_half + 1.5}] zero [expr {-$cap_half - 1.5}]]
set plate_x [dict create]
foreach column {0 1} {
    set capm_left [expr {$cap_left + 0.2 + $column * ($follower_cap + 3.06)}]
    set top_x [expr {$capm_left + 1.0}]
    rect m4 [expr {$top_x - 0.2}] [expr {$cap_half - 0.5}] [expr {$top_x + 0.2}] [expr {[dict get $plate_y follower_drain] + 0.2}]
    dict lappend plate_x follower_drain $top_x
    set strip_left [expr {$capm_left + $follower_cap + 1.16}]
    rect m4 $strip_left [expr {[dict get $plate_y zero] - 0.2}] [expr {$strip_left + 0.48}] [expr {-$cap_half}]
    dict lappend plate_x zero [expr {$strip_left + 0.24}]
}

# CHANNELS
# Every pin runs on third metal straight to its own track in the channel.
set track_y [track_levels [list w $channel_w 0.8 p $channel_p -0.8 n $channel_n -0.8]]

# Nets that reach more than one channel, or leave the array on a bus
set spine [concat [dict keys $bus_y] [dict keys $plate_y]]
foreach net [shared_nets {w p n}] {
    if {$net ni $spine} {lappend spine $net}
}
set spine_left [expr {max($array_right, $row_p_right, $row_n_right) + 2}]
set spine_x [spine_columns $spine $spine_left 0.8]

# NULLING RESISTOR
# One straight strip along the bottom of the cell, zero at its left end and
# sa at its right end, just beyond the spine so that neither riser crosses
# another net's third metal.
set spine_right [tcl::mathfunc::max {*}[dict values $spine_x]]
set res_end [expr {$follower_res / 2.0 + 0.9975}]
set res_right [expr {max($spine_right + 1.5, $array_left - 2 + 2 * $res_end)}]
set res_x [expr {$res_right - $res_end}]
set res_y [expr {$channel_n - 0.8 * ([llength $tracks(n)] - 1) - 2.5}]
box position 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrz l $follower_res
select cell xrz
clockwise 90
set b [box values]
move e [expr {round($res_x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
move n [expr {round($res_y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
select clear
foreach net {zero sa} end {-1 1} {
    set end_x [grid [expr {$res_x + $end * $res_end}]]
    pin n $net $end_x [stack $end_x [grid $res_y] 1]
}

set track_left [dict create]
foreach channel {w p n} {
    set span [risers $channel $track_y]
    if {$channel eq "w"} {
        foreach pair {1 2 3 4} {dict lappend span g$pair {*}$stub(g$pair)}
    }
    set track_left [dict merge $track_left [channel_tracks $channel $span $track_y $spine_x $array_left 0.2]]
}

# Array buses out to the spine
# The four drain buses all start at MB1, so that each MB drain has the same wire.
set drain_left [tcl::mathfunc::min {*}[dict get $bus_x mbc1]]
dict for {net xs} $bus_x {
    set y [dict get $bus_y $net]
    set left [expr {[string match mbc* $net] ? $drain_left : [tcl::mathfunc::min {*}$xs]}]
    rect m2 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {[dict get $spine_x $net] + 0.2}] [expr {$y + 0.15}]
}

# Capacitor bars out to the spine
dict for {net xs} $plate_x {
    set y [dict get $plate_y $net]
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[dict get $spine_x $net] + 0.2}] [expr {$y + 0.2}]
}

# SPINE
foreach net $spine {
    set x [dict get $spine_x $net]
    set ys {}
    if {[dict exists $plate_y $net]} {
        set y [dict get $plate_y $net]
        lappend ys $y
        box values [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um \
            [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
        sky130::via3_draw
    }
    if {[dict exists $bus_y $net]} {
        lappend ys [dict get $bus_y $net]
        via2 $x [dict get $bus_y $net]
    }
    spine_column $net $x {w p n} $track_y $ys
}

# PORTS
foreach net {avdd avss power_on power_on_b wake wake_b axis axis_b g1 g2 g3 g4 itail inorm sum follower_drain follower_gate} {
    port_label $net {*}[dict get $track_left $net]
}

# OUTPUT
select top cell
drc on
gds write demtra_normalizer.gds
quit -noprompt
