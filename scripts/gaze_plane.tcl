# Gaze-plane figures of the gaze_plane bench, from the table that its deck wrote.
source [file join [file dirname [info script]] fit.tcl]

# wrdata gives the sweep step t beside each of x, y and out
set path [file join $env(SIGNOFF_DIR) gaze_plane.dat]
set rows [demtra::fit::read_table $path 6]
if {[llength $rows] != 81} {
    error "$path holds [llength $rows] points, not the 81 of x and y from -0.4 to +0.4 in steps of 0.1"
}

# GRID
# Every point must be its own point of the grid, whatever order the deck walks it in.
set xs {}
set ys {}
set outs {}
set outputs {}
foreach row $rows {
    lassign $row step x step_y y step_out out
    if {$step != $step_y || $step != $step_out} {
        error "$path gives the steps $step, $step_y and $step_out on one row"
    }
    set x_index [expr {round(($x + 0.4)/0.1)}]
    set y_index [expr {round(($y + 0.4)/0.1)}]
    if {$x_index < 0 || $x_index > 8 || $y_index < 0 || $y_index > 8
            || abs($x - (0.1*$x_index - 0.4)) > 1e-6 || abs($y - (0.1*$y_index - 0.4)) > 1e-6} {
        error "$path holds x = $x, y = $y, which is not a point of the grid"
    }
    if {[dict exists $outputs $x_index,$y_index]} {
        error "$path holds x = $x, y = $y twice"
    }
    dict set outputs $x_index,$y_index $out
    lappend xs $x
    lappend ys $y
    lappend outs $out
}

# X LINE AND PLANE
# The cross term is the shift of out, from the plane, as y goes from 0 to +0.4. It is rounded
# before it is printed, so that a term of zero prints without a sign.
lassign [demtra::fit::line $xs $outs] gain offset
lassign [demtra::fit::plane $xs $ys $outs] constant x_gain y_gain
puts [format "gain_v = %.6f" $gain]
puts [format "y_gain_v = %.5e" $y_gain]
puts [format "cross_pct_fs = %.5f" [expr {round(1e5*100.0*0.4*$y_gain/(2.0*$gain))/1e5}]]
puts [format "x_line_pct_fs = %.5f" [demtra::fit::inl_pct_fs $xs $outs]]
puts [format "affine_pct_fs = %.5f" [demtra::fit::plane_pct_fs $xs $ys $outs]]

# FIVE-POINT CALIBRATION
# The host's map from the centre and the ends of each axis (x or y at +-0.4), in % FS of x's line.
set centre [dict get $outputs 4,4]
set five_x_gain [expr {([dict get $outputs 8,4] - [dict get $outputs 0,4])/0.8}]
set five_y_gain [expr {([dict get $outputs 4,8] - [dict get $outputs 4,0])/0.8}]
set residuals [lmap x $xs y $ys out $outs {expr {$out - ($centre + $five_x_gain*$x + $five_y_gain*$y)}}]
puts [format "five_point_pct_fs = %.5f" [expr {100.0*[demtra::fit::worst_abs $residuals]/(2.0*abs($gain))}]]
