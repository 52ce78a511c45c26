# Least-squares figures for the Demtra transfer benches.
package provide demtra::fit 1.0

namespace eval demtra::fit {
    namespace export read_table line inl_pct_fs worst_abs sum_change_pct_fs
}

# TABLE READING
# Rows of numbers as ngspice's wrdata writes them; anything else is an error.
proc demtra::fit::read_table {path columns} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set handle [open $path r]
    set rows {}
    set number 0
    while {[gets $handle text] >= 0} {
        incr number
        if {[string trim $text] eq ""} continue
        set row [regexp -all -inline {\S+} $text]
        if {[llength $row] != $columns} {
            close $handle
            error "$path line $number: expected $columns columns, got [llength $row]"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                close $handle
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 3} {
        error "$path holds [llength $rows] rows, too few for a line"
    }
    return $rows
}

# STRAIGHT LINE
proc demtra::fit::line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 3} {
        error "a line needs at least three x, y pairs of equal count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*$y}]
    }
    set denominator [expr {$count*$sxx - $sx*$sx}]
    if {$denominator == 0} {
        error "the x values do not spread"
    }
    set slope [expr {($count*$sxy - $sx*$sy)/$denominator}]
    set offset [expr {($sy - $slope*$sx)/$count}]
    return [list $slope $offset]
}

proc demtra::fit::worst_abs {values} {
    if {[llength $values] == 0} {
        error "no values to pick a worst from"
    }
    set worst 0.0
    foreach value $values {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# NONLINEARITY
# Largest residual from the fitted line, in % of full scale (2 x the fitted gain, for x from -1 to +1).
proc demtra::fit::inl_pct_fs {xs ys} {
    lassign [line $xs $ys] slope offset
    if {$slope == 0} {
        error "the fitted gain is zero"
    }
    set residuals {}
    foreach x $xs y $ys {
        lappend residuals [expr {$y - ($offset + $slope*$x)}]
    }
    return [expr {100.0*[worst_abs $residuals]/(2.0*abs($slope))}]
}

# SUM DEPENDENCE
# curves: a list of y lists on the same xs; the first one sets full scale.
# Result: the largest spread between curves at one x, in % of that full scale.
proc demtra::fit::sum_change_pct_fs {xs curves} {
    if {[llength $curves] < 2} {
        error "a change needs at least two curves"
    }
    lassign [line $xs [lindex $curves 0]] slope offset
    if {$slope == 0} {
        error "the fitted gain is zero"
    }
    set spreads {}
    for {set index 0} {$index < [llength $xs]} {incr index} {
        set column {}
        foreach curve $curves {
            if {[llength $curve] != [llength $xs]} {
                error "curves of unequal length"
            }
            lappend column [lindex $curve $index]
        }
        set column [lsort -real $column]
        lappend spreads [expr {[lindex $column end] - [lindex $column 0]}]
    }
    return [expr {100.0*[worst_abs $spreads]/(2.0*abs($slope))}]
}
