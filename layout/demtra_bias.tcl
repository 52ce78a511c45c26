# Rb SEGMENT
# Length of each of the four res_high_po_0p35 strips (um), as in the schematic.
set rb_length 84.1

# Start from an empty cell, never from a .mag left in the run folder.
drc off
snap internal
file delete -force demtra_bias.mag
load demtra_bias

# DRAWING HELPERS
# Shared with the other drawn cells. make runs Magic with DEMTRA_ROOT set to the project.
source [file join $::env(DEMTRA_ROOT) layout common drawing.tcl]

# A device entry is {name type w l nf outer gate inner body}, or {gap um}.
proc device_half {device} {
    lassign $device name type w l nf
    return [expr {$nf / 2.0 * ($l + 0.29) + 0.57}]
}

proc row_width {devices gap} {
    set width 0
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} {
            set width [expr {$width + [lindex $device 1]}]
        } else {
            set width [expr {$width + 2 * [device_half $device] + $gap}]
        }
    }
    return [expr {$width - $gap}]
}

proc half_height {devices} {
    set tallest 0
    foreach device $devices {
        if {[lindex $device 0] ne "gap"} {
            set tallest [expr {max($tallest, [lindex $device 2] / 2.0)}]
        }
    }
    return $tallest
}

proc row {channel direction x y gap devices} {
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} {
            set x [expr {$x + [lindex $device 1]}]
            continue
        }
        lassign $device name type w l nf outer gate inner body
        set half [device_half $device]
        set x [expr {$x + $half}]
        place $name $type [grid $x] $y $w $l $nf viagb 100
        hookup $name $channel $direction $outer $gate $inner $body
        set x [expr {$x + $half + $gap}]
    }
    return $x
}

# PMOS MIRROR ROW
# The six units on pg are split into single fingers and placed in mirror
# order, so every unit shares one centroid. The five cascodes follow as units
# of two fingers, drain inside, in the same mirror order.
set units {
    xmc1  {vcasn pg avdd avdd}
    xmo2a {tax pg avdd avdd}
    xmo1a {nox pg avdd avdd}
    xmt1a {tx pg avdd avdd}
    xmp2a {ngx pg avdd avdd}
    xmp1a {pgx pg avdd avdd}
}
set cascodes {
    xmo2b {tax pg itia avdd}
    xmo1b {nox pg inorm avdd}
    xmt1b {tx pg itail avdd}
    xmp2b {ngx pg ng avdd}
    xmp1b {pgx pg pg avdd}
}
set mirror_dummy {pfet_01v8 12.5 2 1 avdd avdd avdd avdd}
set cascode_dummy {pfet_01v8 25 1 2 avdd avdd avdd avdd}

set rows(p) [list [list xdp1 {*}$mirror_dummy]]
foreach finger {1 2} {
    set order [expr {$finger == 1 ? [dict keys $units] : [lreverse [dict keys $units]]}]
    foreach name $order {
        lappend rows(p) [list ${name}_$finger pfet_01v8 12.5 2 1 {*}[dict get $units $name]]
    }
}
lappend rows(p) [list xdp2 {*}$mirror_dummy] [list xdp3 {*}$cascode_dummy]
foreach unit {1 2} {
    set order [expr {$unit == 1 ? [dict keys $cascodes] : [lreverse [dict keys $cascodes]]}]
    foreach name $order {
        lappend rows(p) [list ${name}_$unit pfet_01v8 25 1 2 {*}[dict get $cascodes $name]]
    }
}
lappend rows(p) [list xdp4 {*}$cascode_dummy]

# BETA MULTIPLIER ROW
# Each pair is one row of nine: four units of the K = 8 device, the unit
# device in the centre, four more, and a dummy at each end. The schematic's
# finger widths are kept, 10 um (xmn2a) against 2 x 5 um (xmn1a), because
# Rb was trimmed on them and 5 um units move Iref by 4%.
set rows(n) [list [list xdna1 nfet_01v8 10 2 1 avss avss avss avss]]
foreach unit {1 2 3 4 center 5 6 7 8} {
    if {$unit eq "center"} {
        lappend rows(n) {xmn1a nfet_01v8 5 2 2 avss ng nx avss}
    } else {
        lappend rows(n) [list xmn2a_$unit nfet_01v8 10 2 1 px ng rs avss]
    }
}
lappend rows(n) {xdna2 nfet_01v8 10 2 1 avss avss avss avss} {xdnb1 nfet_01v8 20 0.5 1 avss avss avss avss}
foreach unit {1 2 3 4 center 5 6 7 8} {
    if {$unit eq "center"} {
        lappend rows(n) {xmn1b nfet_01v8 10 0.5 2 nx ng ng avss}
    } else {
        lappend rows(n) [list xmn2b_$unit nfet_01v8 20 0.5 1 pg ng px avss]
    }
}
lappend rows(n) {xdnb2 nfet_01v8 20 0.5 1 avss avss avss avss}

# START-UP, POWER-DOWN AND VCASN ROW
set rows(s) {
    {xmd1 pfet_01v8 1 0.5 1 pg power_on avdd avdd}
    {xmc4 pfet_01v8 1 0.5 1 vcasn power_on avdd avdd}
    {xms1 pfet_01v8 1 0.5 1 su1 power_on_b avdd avdd}
    {xms2 pfet_01v8 0.5 20 1 su2 ng su1 avdd}
    {xms3 pfet_01v8 0.5 20 1 su3 ng su2 avdd}
    {xms4 pfet_01v8 0.5 20 1 su4 ng su3 avdd}
    {xms5 pfet_01v8 0.5 20 1 st ng su4 avdd}
    {gap 1.5}
    {xms6 nfet_01v8 5 2 2 avss ng st avss}
    {xms7 nfet_01v8 1 0.5 1 st power_on_b avss avss}
    {xms8 nfet_01v8 0.5 4 1 pg st avss avss}
    {xmd2 nfet_01v8 1 0.5 1 ng power_on_b avss avss}
    {xmc2 nfet_01v8 0.5 18 1 vcasn vcasn vcs avss}
    {xmc3 nfet_01v8 2 0.5 1 vcs power_on avss avss}
}

# FLOORPLAN
# Top to bottom: channel p, PMOS row, NMOS row, channel n, channel s, small
# row, Rb, channel r. Each row takes its pins straight to its own channel.
set gap 2.2
set track_pitch 0.8
set cell_left 0
set widths {}
foreach name {p n s} {
    lappend widths [row_width $rows($name) $gap]
}
set rb_width [expr {$rb_length + 5.7}]
lappend widths $rb_width
set core_width [tcl::mathfunc::max {*}$widths]

proc nets_of {devices} {
    set nets {}
    foreach device $devices {
        if {[lindex $device 0] ne "gap"} {
            lappend nets {*}[lrange $device 5 8]
        }
    }
    return [lsort -unique $nets]
}
# TRACK ORDER
# Coupling into ng during a fast supply ramp delays the start-up. avdd takes the track
# nearest each PMOS row, so its many risers cross no other track, and ng keeps avss
# between itself and pg or avdd in the small row's channel and on the spine.
set tracks(p) [concat [lsearch -all -inline -not -exact [nets_of $rows(p)] avdd] avdd]
set tracks(n) [nets_of $rows(n)]
set tracks(s) {power_on power_on_b su1 su2 su3 su4 st pg vcs vcasn ng avss avdd}
if {[lsort $tracks(s)] ne [nets_of $rows(s)]} {
    error "tracks of the small row do not match its nets"
}
set tracks(r) {rs avss}

set top 0
set channel_y(p) [expr {$top - 1.0}]
set half [half_height $rows(p)]
set row_y(p) [expr {$channel_y(p) - $track_pitch * ([llength $tracks(p)] - 1) - 1.5 - $half - 1.2}]
set half_n [half_height $rows(n)]
set row_y(n) [expr {$row_y(p) - $half - 1.2 - 2.5 - $half_n - 0.9}]
set channel_y(n) [expr {$row_y(n) - $half_n - 1.6 - 1.5}]
set channel_y(s) [expr {$channel_y(n) - $track_pitch * [llength $tracks(n)] - 1.5}]
set half_s [half_height $rows(s)]
set row_y(s) [expr {$channel_y(s) - $track_pitch * ([llength $tracks(s)] - 1) - 1.5 - $half_s - 1.2}]
set row_y(r) [expr {$row_y(s) - $half_s - 1.2 - 2.5 - 3.0 - 0.9}]
set channel_y(r) [expr {$row_y(r) - 3.0 - 1.6 - 1.5}]

set right {}
foreach name {p n s} direction {1 -1 1} {
    set x [expr {$cell_left + 2.0 + ($core_width - [row_width $rows($name) $gap]) / 2.0}]
    lappend right [row $name $direction $x $row_y($name) $gap $rows($name)]
}

# Rb
# Six strips in one guard ring, turned to lie along x: a dummy, the four
# segments in series (rs, rb1, rb2, rb3, avss) and a dummy. Both dummies and
# the avss end are tied to avss. Each end takes two risers 1.2 um apart, so
# rs never shares a track with avss.
set rb_x [expr {$cell_left + 2.0 + $core_width / 2.0}]
box position 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrb l $rb_length nx 6
select cell xrb
clockwise 90
select clear
centre xrb $rb_x $row_y(r)
set rb_end [expr {$rb_length / 2.0 + 0.9975}]
set strip_y {}
for {set k 0} {$k < 6} {incr k} {
    lappend strip_y [expr {$row_y(r) + 2.075 - 0.83 * $k}]
}
set left_end [expr {$rb_x - $rb_end}]
set right_end [expr {$rb_x + $rb_end}]
foreach {end first second net} [list $right_end 1 2 rb1 $left_end 2 3 rb2 $right_end 3 4 rb3 $left_end 4 5 avss] {
    set y1 [lindex $strip_y $first]
    set y2 [lindex $strip_y $second]
    rect m1 [expr {$end - 0.125}] $y1 [expr {$end + 0.125}] $y2
    if {$net ne "avss"} {
        set y [expr {($y1 + $y2) / 2.0}]
        box values [grid [expr {$end - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$end + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label $net center metal1
    }
}
pin r rs [expr {$left_end - 0.6}] [stack [expr {$left_end - 0.6}] [lindex $strip_y 1] -1]
foreach {end k} [list $left_end 0 $left_end 5 $right_end 0 $right_end 5] {
    set x [expr {$end + 0.6}]
    pin r avss $x [stack $x [lindex $strip_y $k] -1]
}
lappend right [expr {$rb_x + $rb_end + 3.0}]

# CHANNELS
set track_y [track_levels [list p $channel_y(p) -$track_pitch n $channel_y(n) -$track_pitch \
    s $channel_y(s) -$track_pitch r $channel_y(r) -$track_pitch]]
set track_left [dict create]

# Nets that reach more than one channel join on a third-metal spine at the right.
set spine [shared_nets {p n s r}]
set spine [concat [lsearch -all -inline -not -regexp $spine {^(avss|ng)$}] avss ng]
set spine_left [expr {[tcl::mathfunc::max {*}$right] + 2.0}]
set spine_x [spine_columns $spine $spine_left $track_pitch]

foreach channel {p n s r} {
    set span [risers $channel $track_y]
    foreach net $tracks($channel) {
        set xs [dict get $span $net]
        if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
        set level [dict get $track_y $channel $net]
        rect m2 $cell_left [expr {$level - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$level + 0.15}]
        if {![dict exists $track_left $net]} {
            dict set track_left $net $level
        }
    }
}

# SPINE
foreach net $spine {
    spine_column $net [dict get $spine_x $net] {p n s r} $track_y
}

# PORTS
# Each label sits at the left end of the port's first track.
set index 1
foreach net {avdd avss power_on power_on_b itail inorm itia vcasn} {
    port_label $net $cell_left [dict get $track_left $net] $index
    incr index
}

# OUTPUT
select top cell
puts "demtra_bias: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
drc on
gds write demtra_bias.gds
quit -noprompt
