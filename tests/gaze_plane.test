package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]

# The bench's grid in the order of its sweep: the diamond abs(x) + abs(y) <= reach in steps of
# step, row by row in y, turning back at each row end.
proc plane_grid {reach step} {
    set count [expr {round($reach/$step)}]
    set points {}
    for {set row -$count} {$row <= $count} {incr row} {
        set width [expr {$count - abs($row)}]
        for {set index -$width} {$index <= $width} {incr index} {
            set column [expr {($row + $count) % 2 ? -$index : $index}]
            lappend points [list [expr {$column*$step}] [expr {$row*$step}]]
        }
    }
    return $points
}

# Rows as wrdata writes v(x), v(y) and v(out) of the sweep: t, x, t, y, t, out.
proc plane_table {points script} {
    set text ""
    set step 0
    foreach point $points {
        lassign $point x y
        append text [format " %e  %e  %e  %e  %e  %s\n" $step $x $step $y $step \
            [apply [list {x y} $script] $x $y]]
        incr step
    }
    return $text
}

# The y phase's table defaults to a clean y transfer, so the x cases judge x alone.
proc plane_run {table {table_y default}} {
    global root grid
    if {$table_y eq "default"} {
        set table_y [plane_table $grid {format %.9e [expr {0.9 + 0.45*$y}]}]
    }
    set folder [makeDirectory run_gaze_plane]
    if {$table ne ""} {
        makeFile $table gaze_plane.dat $folder
    }
    if {$table_y ne ""} {
        makeFile $table_y gaze_plane_y.dat $folder
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec tclsh [file join $root scripts gaze_plane.tcl] 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        if {$saved ne ""} { array set ::env $saved }
        removeDirectory run_gaze_plane
    }
}

proc plane_figures {output names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "no $name in: $output"
        }
        lappend values $value
    }
    return $values
}

proc plane_near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

set grid [plane_grid 0.8 0.2]

# PLANE FIT
test gaze_plane-fit-1 {a known plane is recovered} -body {
    set xs [lmap point $grid {lindex $point 0}]
    set ys [lmap point $grid {lindex $point 1}]
    set zs [lmap x $xs y $ys {expr {0.9 + 0.45*$x - 0.003*$y}}]
    lmap value [demtra::fit::plane $xs $ys $zs] expected {0.9 0.45 -0.003} {plane_near $value $expected 1e-12}
} -result {1 1 1}

# On the diamond x y is orthogonal to 1, x and y, so 0.009 x y stays whole in the
# residual: 0.009 x 0.16 at (0.4, 0.4), over a full scale of 0.9 V, is 0.16% FS.
test gaze_plane-fit-2 {a saddle gives its known residual from the plane} -body {
    set xs [lmap point $grid {lindex $point 0}]
    set ys [lmap point $grid {lindex $point 1}]
    set zs [lmap x $xs y $ys {expr {0.9 + 0.45*$x + 0.02*$y + 0.009*$x*$y}}]
    plane_near [demtra::fit::plane_pct_fs $xs $ys $zs] 0.16 1e-9
} -result 1

test gaze_plane-fit-3 {y values that do not spread are refused} -body {
    demtra::fit::plane {-0.4 0 0.4 0.2} {0 0 0 0} {0.72 0.9 1.08 0.99}
} -returnCodes error -match glob -result {*do not spread over a plane*}

test gaze_plane-fit-4 {lists of unequal length are refused} -body {
    demtra::fit::plane {-0.4 0 0.4 0.2} {0 0.1 0 0.1} {0.72 0.9 1.08}
} -returnCodes error -match glob -result {*equal count*}

# GAZE PLANE SCRIPT
# The diamond is symmetric in x and in y, so x's own line is the line of the x term alone.
# out = 0.9 + 0.45 x + 0.0045 y + 0.009 x y leaves y (0.0045 + 0.009 x) from it, largest at
# (0.2, 0.6) and (0.2, -0.6) with 0.00378 V, which is 0.42% FS. The plane removes the y term
# and leaves 0.009 x y, 0.16% FS at (0.4, 0.4), and so does the five-point map, whose points
# all have x y = 0. The y term moves out by 0.0018 V, or 0.2% FS, from y = 0 to +0.4.
test gaze_plane-1 {a y term and a saddle give their known figures} -body {
    plane_figures [plane_run [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x + 0.0045*$y + 0.009*$x*$y}]}]] \
        {gain_v x_line_pct_fs affine_pct_fs five_point_pct_fs cross_pct_fs}
} -result {0.450000 0.42000 0.16000 0.16000 0.20000}

test gaze_plane-2 {a y term of the other sign keeps its sign} -body {
    plane_figures [plane_run [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x - 0.0045*$y + 0.009*$x*$y}]}]] \
        {x_line_pct_fs affine_pct_fs five_point_pct_fs cross_pct_fs}
} -result {0.42000 0.16000 0.16000 -0.20000}

# The 41 points hold a sum of x^2 of 5.6, so the line's constant takes 0.009 x 5.6/41 and
# 0.009 x^2 leaves 0.009 (0.64 - 5.6/41) V at the ends of x, 0.50341% FS, and the same after
# the plane. The five-point map goes through x = 0 and +-0.8, so it leaves 0.009 x 0.64 V at
# the ends against the middle, 0.64% FS.
test gaze_plane-3 {a bow in x is fitted better by least squares than by five points} -body {
    plane_figures [plane_run [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x + 0.009*$x*$x}]}]] \
        {x_line_pct_fs affine_pct_fs five_point_pct_fs cross_pct_fs}
} -result {0.50341 0.50341 0.64000 0.00000}

test gaze_plane-4 {an inverted transfer gives the same residuals} -body {
    plane_figures [plane_run [plane_table $grid {format %.9e [expr {0.9 - 0.45*$x - 0.0045*$y - 0.009*$x*$y}]}]] \
        {gain_v x_line_pct_fs affine_pct_fs five_point_pct_fs cross_pct_fs}
} -result {-0.450000 0.42000 0.16000 0.16000 0.20000}

# A bump of a, -2a and a at x = -0.4, 0 and +0.4 on one row is orthogonal to 1, x and y, so
# neither fit takes any of it. Bumps of 0.9 and 1.8 mV at the centre of the rows y = -0.4 and
# y = +0.4 leave 0.1 and 0.2% FS.
proc bumped {first last} {
    format {
        set bump [expr {abs($x) < 1e-9 ? -2.0 : (abs(abs($x) - 0.4) < 1e-9 ? 1.0 : 0.0)}]
        set size [expr {abs($y + 0.4) < 1e-9 ? %s : (abs($y - 0.4) < 1e-9 ? %s : 0.0)}]
        format %%.9e [expr {0.9 + 0.45*$x + $bump*$size}]
    } $first $last
}

test gaze_plane-5 {the larger bump sets both figures, either row} -body {
    list [plane_figures [plane_run [plane_table $grid [bumped 0.00045 -0.0009]]] {x_line_pct_fs affine_pct_fs}] \
        [plane_figures [plane_run [plane_table $grid [bumped -0.0009 0.00045]]] {x_line_pct_fs affine_pct_fs}]
} -result {{0.20000 0.20000} {0.20000 0.20000}}

test gaze_plane-6 {a missing table fails} -body {
    plane_run ""
} -returnCodes error -match glob -result {*no table at*}

test gaze_plane-7 {a garbled row fails} -body {
    set text [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x}]}]
    plane_run [string map {" 9.000000000e-01" " 9.0000OO000e-01"} $text]
} -returnCodes error -match glob -result {*is not a number*}

test gaze_plane-8 {a coarser grid fails} -body {
    plane_run [plane_table [plane_grid 0.8 0.4] {format %.9e [expr {0.9 + 0.45*$x}]}]
} -returnCodes error -match glob -result {*not the 41*}

test gaze_plane-9 {two steps on one row fail} -body {
    set text [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x}]}]
    plane_run [regsub {^( \S+  \S+  )\S+} $text {\1 9.0e+00}]
} -returnCodes error -match glob -result {*on one row*}

test gaze_plane-10 {a point off the grid fails} -body {
    set points [lreplace $grid 20 20 {0.1 0.0}]
    plane_run [plane_table $points {format %.9e [expr {0.9 + 0.45*$x}]}]
} -returnCodes error -match glob -result {*not a point of the grid*}

test gaze_plane-11 {a point taken twice fails} -body {
    set points [lreplace $grid 20 20 [lindex $grid 19]]
    plane_run [plane_table $points {format %.9e [expr {0.9 + 0.45*$x}]}]
} -returnCodes error -match glob -result {*twice*}

# Y PHASE
# The same figures with the roles of x and y exchanged: out = 0.9 + 0.45 y + 0.0045 x + 0.009 x y
# leaves 0.42% FS from y's own line, 0.16% FS after the plane and the five-point map, and moves
# out by 0.2% FS from x = 0 to +0.4.
test gaze_plane-12 {the y phase gives its known figures, and the x phase is unchanged} -body {
    set clean [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x}]}]
    set table_y [plane_table $grid {format %.9e [expr {0.9 + 0.45*$y + 0.0045*$x + 0.009*$x*$y}]}]
    plane_figures [plane_run $clean $table_y] \
        {x_line_pct_fs y_phase_gain_v y_line_pct_fs y_phase_affine_pct_fs y_phase_five_point_pct_fs y_phase_cross_pct_fs}
} -result {0.00000 0.450000 0.42000 0.16000 0.16000 0.20000}

# 0.9 + 0.45 y - 0.009 x^2 in the y phase: a bow in the other axis is not part of y's line. It
# leaves 0.009 (0.64 - 5.6/41) V, 0.50341% FS, after the line and the plane alike, and 0.64% FS
# after the five-point map.
test gaze_plane-13 {a bow in x during the y phase} -body {
    set clean [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x}]}]
    set table_y [plane_table $grid {format %.9e [expr {0.9 + 0.45*$y - 0.009*$x*$x}]}]
    plane_figures [plane_run $clean $table_y] {y_line_pct_fs y_phase_affine_pct_fs y_phase_five_point_pct_fs}
} -result {0.50341 0.50341 0.64000}

# A y gain 1% above the x gain, whichever sign the transfer has.
test gaze_plane-19 {the y gain against the x gain} -body {
    list [plane_figures [plane_run [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x}]}] \
            [plane_table $grid {format %.9e [expr {0.9 + 0.4545*$y}]}]] {y_gain_difference_pct}] \
        [plane_figures [plane_run [plane_table $grid {format %.9e [expr {0.9 - 0.45*$x}]}] \
            [plane_table $grid {format %.9e [expr {0.9 - 0.4545*$y}]}]] {y_gain_difference_pct}]
} -result {1.0000 1.0000}

# Offsets of +2.7 mV on x and -1.8 mV on y, both against 0.9 V, are 0.5% FS apart at 0.45 V.
test gaze_plane-14 {the offsets of the two axes and their difference} -body {
    set table [plane_table $grid {format %.9e [expr {0.9027 + 0.45*$x}]}]
    set table_y [plane_table $grid {format %.9e [expr {0.8982 + 0.45*$y}]}]
    plane_figures [plane_run $table $table_y] {x_offset_mv y_offset_mv offset_difference_pct_fs}
} -result {2.7000 -1.8000 -0.50000}

test gaze_plane-15 {the offset difference keeps its sign when the axes change roles} -body {
    set table [plane_table $grid {format %.9e [expr {0.8982 + 0.45*$x}]}]
    set table_y [plane_table $grid {format %.9e [expr {0.9027 + 0.45*$y}]}]
    plane_figures [plane_run $table $table_y] {offset_difference_pct_fs}
} -result {0.50000}

test gaze_plane-16 {a missing y table fails} -body {
    plane_run [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x}]}] ""
} -returnCodes error -match glob -result {*gaze_plane_y.dat*}

test gaze_plane-17 {a garbled y table fails} -body {
    set text [plane_table $grid {format %.9e [expr {0.9 + 0.45*$y}]}]
    plane_run [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x}]}] [string map {" 9.000000000e-01" " 9.0000OO000e-01"} $text]
} -returnCodes error -match glob -result {*is not a number*}

test gaze_plane-18 {a coarser y grid fails} -body {
    plane_run [plane_table $grid {format %.9e [expr {0.9 + 0.45*$x}]}] \
        [plane_table [plane_grid 0.8 0.4] {format %.9e [expr {0.9 + 0.45*$y}]}]
} -returnCodes error -match glob -result {*not the 41*}
