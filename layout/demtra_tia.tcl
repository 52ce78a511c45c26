# FEEDBACK AND COMPENSATION SIZES
# Rf is rf_strips res_high_po_0p35 strips of rf_length um in series, with a
# dummy strip at each end. The capacitors are single cap_mim_m3_1 plates.
set rf_strips 32
set rf_length 67.0625
set cf_side 15.5
set cc_side 15.7
set rz_length 60

# Start from an empty cell, never from a .mag left in the run folder.
drc off
snap internal
file delete -force demtra_tia.mag
load demtra_tia

# DRAWING HELPERS
# Shared with the other drawn cells. make runs Magic with DEMTRA_ROOT set to the project.
source [file join $::env(DEMTRA_ROOT) layout common drawing.tcl]

proc via3 {x y} {
    box values [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um \
        [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}


# PMOS ROW
# The load pair is drawn A B B A from units of half its width, with a dummy
# at each end tied to avdd, so xm3 and xm4 share one centroid.
set left 0
set devices {
    {xm34_dummy_1 pfet_01v8 2 1 1 avdd avdd avdd avdd}
    {xm3_1 pfet_01v8 2 1 1 mir mir avdd avdd}
    {xm4_1 pfet_01v8 2 1 1 first mir avdd avdd}
    {xm4_2 pfet_01v8 2 1 1 first mir avdd avdd}
    {xm3_2 pfet_01v8 2 1 1 mir mir avdd avdd}
    {xm34_dummy_2 pfet_01v8 2 1 1 avdd avdd avdd avdd}
    {xpd2 pfet_01v8 1 0.5 1 first power_on avdd avdd}
    {xmo pfet_01v8 5 0.5 10 out first avdd avdd}
}
set row_p_half [expr {[half_width $devices] + 1.6}]
set row_p_y 0
set row_p_right [row p -1 $left $row_p_y 2.2 $devices]

set tracks(p) {avdd power_on mir first out}
set channel_p [expr {$row_p_y - $row_p_half - 1.5}]

# NMOS ROW
# The input pair is drawn the same way, with dummies tied to avss. Its gates
# (inn) sit next to the left edge, where sum also leaves the cell.
set tracks(n) {out ref first inn mir tail power_on_b itia avss}
set channel_n [expr {$channel_p - 0.8 * [llength $tracks(p)] - 1.0}]
set devices {
    {xm12_dummy_1 nfet_01v8 5 1 1 avss avss avss avss}
    {xm1_1 nfet_01v8 5 1 1 mir inn tail avss}
    {xm2_1 nfet_01v8 5 1 1 first ref tail avss}
    {xm2_2 nfet_01v8 5 1 1 first ref tail avss}
    {xm1_2 nfet_01v8 5 1 1 mir inn tail avss}
    {xm12_dummy_2 nfet_01v8 5 1 1 avss avss avss avss}
    {xmt nfet_01v8 2 1 2 tail itia avss avss}
    {xmb nfet_01v8 1 1 1 itia itia avss avss}
    {xpd1 nfet_01v8 1 0.5 1 itia power_on_b avss avss}
    {xmk nfet_01v8 2 1 15 out itia avss avss}
}
set row_n_top [expr {[half_width $devices] + 1.6}]
set row_n_bottom [expr {[half_width $devices] + 1.2}]
set row_n_y [expr {$channel_n - 0.8 * ([llength $tracks(n)] - 1) - 1.5 - $row_n_top}]
set row_n_right [row n 1 $left $row_n_y 2.2 $devices]

# FEEDBACK RESISTOR
# One generated array of rf_strips + 2 strips of 0.35 um at a pitch of 0.83 um,
# turned so the strips run along x. Strip 0 (top) and the last strip are
# dummies tied to the guard ring. The others are joined end to end into a
# serpentine, with out at the left end of strip 1 and sum at the left end of
# the last active strip, in the corner nearest the bottom channel.
set rf_count [expr {$rf_strips + 2}]
set rf_half_x [expr {$rf_length / 2.0 + 2.86}]
set rf_half_y [expr {$rf_count * 0.83 / 2.0 + 0.55}]
set rf_x [expr {$left + 0.8 + $rf_half_x}]
set rf_y [expr {$row_n_y - $row_n_bottom - 1.5 - $rf_half_y}]
box position 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrf l $rf_length nx $rf_count
select cell xrf
clockwise 90
select clear
centre xrf $rf_x $rf_y

set pad_x [expr {$rf_length / 2.0 + 1.0}]
proc strip_y {k} {
    return [expr {$::rf_y + ($::rf_count - 1) * 0.83 / 2.0 - 0.83 * $k}]
}

# Dummy strip ends to the ring, in local interconnect
set ring_x [expr {$rf_length / 2.0 + 2.645}]
foreach k [list 0 [expr {$rf_count - 1}]] {
    set y [strip_y $k]
    foreach side {-1 1} {
        set inner [expr {$rf_x + $side * ($pad_x + 0.9)}]
        set outer [expr {$rf_x + $side * $ring_x}]
        rect li $inner [expr {$y - 0.085}] $outer [expr {$y + 0.085}]
    }
}

# Serpentine links, on first metal across neighbouring pads
for {set k 1} {$k < $rf_strips} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    set x [expr {$rf_x + $side * $pad_x}]
    rect m1 [expr {$x - 0.4}] [expr {[strip_y [expr {$k + 1}]] - 0.125}] [expr {$x + 0.4}] [expr {[strip_y $k] + 0.125}]
}

# Rf ends
# out is stepped outside the pad column, so its riser passes the sum pad.
set end_x [expr {$rf_x - $pad_x}]
set sum_y [strip_y $rf_strips]
pin r sum $end_x [stack $end_x $sum_y -1]
set out_y [strip_y 1]
set out_x [expr {$rf_x - $rf_half_x - 0.6}]
via1 $end_x $out_y
rect m2 $out_x [expr {$out_y - 0.15}] $end_x [expr {$out_y + 0.15}]
via2 $out_x $out_y
pin r out $out_x $out_y

# CAPACITORS
# Both lie over the resistor array, bottom plates (third metal) on out. Each
# top plate and each bottom plate strip drops on fourth metal to a via3 2 um
# below its plate, outside the MIM spacing to other third metal, and runs from
# there on third metal to the channel.
proc capacitor {name side x top_net bottom_net} {
    box position 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    centre $name $x $::rf_y
    set half [expr {$side / 2.0}]
    set drop_y [expr {$::rf_y - $half - 2.0}]

    set top_x [expr {$x - $half}]
    rect m4 [expr {$top_x - 0.2}] $drop_y [expr {$top_x + 0.2}] [expr {$::rf_y - $half + 0.5}]
    via3 $top_x $drop_y
    pin r $top_net $top_x $drop_y

    set strip_x [expr {$x + $half + 0.67}]
    rect m4 [expr {$strip_x - 0.24}] $drop_y [expr {$strip_x + 0.24}] [expr {$::rf_y - $half}]
    via3 $strip_x $drop_y
    pin r $bottom_net $strip_x $drop_y
    return [expr {$x + $half + 0.93}]
}
set cf_x [expr {$end_x + 1.0 + $cf_side / 2.0 + 0.93}]
set cf_right [capacitor xcf $cf_side $cf_x sum out]
capacitor xcc $cc_side [expr {$cf_right + 1.5 + $cc_side / 2.0 + 0.93}] zero out

# CHANNEL UNDER THE RESISTOR ARRAY
set tracks(r) {sum out zero first}
set channel_r [expr {$rf_y - $rf_half_y - 1.5}]

# NULLING RESISTOR
# One strip along the bottom, zero at its left end under the capacitors and
# first at its right end.
set rz_end [expr {$rz_length / 2.0 + 0.9975}]
set rz_x [expr {$left + 6.0 + $rz_end}]
set rz_y [expr {$channel_r - 0.8 * ([llength $tracks(r)] - 1) - 2.5}]
box position 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrz l $rz_length
select cell xrz
clockwise 90
select clear
centre xrz $rz_x $rz_y
foreach net {zero first} end {-1 1} {
    set x [grid [expr {$rz_x + $end * $rz_end}]]
    pin r $net $x [stack $x [grid $rz_y] 1]
}

# CHANNELS
set track_y [track_levels [list p $channel_p -0.8 n $channel_n -0.8 r $channel_r -0.8]]

# Nets that reach more than one channel join on a third-metal spine.
set spine [shared_nets {p n r}]
set spine_left [expr {max($row_p_right, $row_n_right, $rf_x + $rf_half_x, $rz_x + $rz_end) + 2}]
set spine_x [spine_columns $spine $spine_left 0.8]

set label_at [dict create]
foreach channel {p n r} {
    set span [risers $channel $track_y]
    set label_at [dict merge $label_at [channel_tracks $channel $span $track_y $spine_x $left 1.0]]
}

foreach net $spine {
    spine_column $net [dict get $spine_x $net] {p n r} $track_y
}

# PORTS
# Each label sits at the left end of its track.
foreach net {avdd avss power_on power_on_b itia ref sum inn out} {
    port_label $net {*}[dict get $label_at $net]
}

# OUTPUT
select top cell
puts "demtra_tia: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
drc on
gds write demtra_tia.gds
quit -noprompt
