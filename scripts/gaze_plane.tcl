# Gaze-plane figures of the gaze_plane bench, from the tables that its deck wrote in the x and y phases.
source [file join [file dirname [info script]] fit.tcl]

# GRID
# wrdata gives the sweep step t beside each of x, y and out. The grid is the diamond
# abs(x) + abs(y) <= 0.8 in steps of 0.2, indexed 0 to 8 from -0.8 on each axis. Every point
# must be its own point of the grid, whatever order the deck walks it in. Result: xs ys outs
# and the outputs by index.
proc grid_table {path} {
    set rows [demtra::fit::read_table $path 6]
    if {[llength $rows] != 41} {
        error "$path holds [llength $rows] points, not the 41 of the diamond abs(x) + abs(y) <= 0.8 in steps of 0.2"
    }
    set xs {}
    set ys {}
    set outs {}
    set outputs {}
    foreach row $rows {
        lassign $row step x step_y y step_out out
        if {$step != $step_y || $step != $step_out} {
            error "$path gives the steps $step, $step_y and $step_out on one row"
        }
        set x_index [expr {round(($x + 0.8)/0.2)}]
        set y_index [expr {round(($y + 0.8)/0.2)}]
        if {abs($x_index - 4) + abs($y_index - 4) > 4
                || abs($x - (0.2*$x_index - 0.8)) > 1e-6 || abs($y - (0.2*$y_index - 0.8)) > 1e-6} {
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
    return [list $xs $ys $outs $outputs]
}

# ONE PHASE
# own is the axis that out follows in this phase and other the one it should not. The cross
# term is the shift of out, from the plane, as the other axis goes from 0 to +0.4. It is rounded
# so that a term of zero prints without a sign. The five-point map is the host's, from the
# centre and the ends of each axis, in % FS of the own line.
proc phase_figures {owns others outs ends} {
    lassign [demtra::fit::line $owns $outs] gain offset
    lassign [demtra::fit::plane $owns $others $outs] constant own_gain other_gain
    lassign $ends centre own_low own_high other_low other_high
    set five_own [expr {($own_high - $own_low)/1.6}]
    set five_other [expr {($other_high - $other_low)/1.6}]
    set residuals [lmap own $owns other $others out $outs {
        expr {$out - ($centre + $five_own*$own + $five_other*$other)}
    }]
    dict create gain $gain offset $offset other_gain $other_gain \
        cross [expr {round(1e5*100.0*0.4*$other_gain/(2.0*$gain))/1e5}] \
        line [demtra::fit::inl_pct_fs $owns $outs] \
        affine [demtra::fit::plane_pct_fs $owns $others $outs] \
        five_point [expr {100.0*[demtra::fit::worst_abs $residuals]/(2.0*abs($gain))}]
}

# X PHASE
lassign [grid_table [file join $env(SIGNOFF_DIR) gaze_plane.dat]] xs ys outs outputs
set x_phase [phase_figures $xs $ys $outs [lmap index {4,4 0,4 8,4 4,0 4,8} {dict get $outputs $index}]]

# Y PHASE
lassign [grid_table [file join $env(SIGNOFF_DIR) gaze_plane_y.dat]] xs ys outs outputs
set y_phase [phase_figures $ys $xs $outs [lmap index {4,4 4,0 4,8 0,4 8,4} {dict get $outputs $index}]]

# FIGURES
# The offsets are each axis's own line at its centre, against the 0.9 V reference. Their
# difference is what one calibration for both axes would leave.
# Each key of a phase's figures prints under the name that the phase gives it.
set names {
    x_phase {gain gain_v %.6f other_gain y_gain_v %.5e cross cross_pct_fs %.5f
             line x_line_pct_fs %.5f affine affine_pct_fs %.5f five_point five_point_pct_fs %.5f}
    y_phase {gain y_phase_gain_v %.6f other_gain y_phase_x_gain_v %.5e cross y_phase_cross_pct_fs %.5f
             line y_line_pct_fs %.5f affine y_phase_affine_pct_fs %.5f
             five_point y_phase_five_point_pct_fs %.5f}
}
foreach {phase figures} $names {
    foreach {key name form} $figures {
        puts [format "$name = $form" [dict get [set $phase] $key]]
    }
}
puts [format "y_gain_difference_pct = %.4f" [demtra::fit::gain_difference_pct \
    [expr {abs([dict get $y_phase gain])}] [expr {abs([dict get $x_phase gain])}]]]
puts [format "x_offset_mv = %.4f" [expr {1e3*([dict get $x_phase offset] - 0.9)}]]
puts [format "y_offset_mv = %.4f" [expr {1e3*([dict get $y_phase offset] - 0.9)}]]
puts [format "offset_difference_pct_fs = %.5f" \
    [expr {100.0*([dict get $y_phase offset] - [dict get $x_phase offset])/(2.0*abs([dict get $x_phase gain]))}]]
