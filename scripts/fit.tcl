# Least-squares figures for the Demtra transfer benches.
package provide demtra::fit 1.0

namespace eval demtra::fit {
    namespace export read_table line inl_pct_fs worst_abs sum_change_pct_fs polynomial\
        least_squares solve plane plane_pct_fs residuals inl_difference_pct_fs value_at settle_time settle_time_in_band\
        lag_time_constant lag_time_constant_in_band rising_edge transfer gain_difference_pct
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

# TRANSFER TABLE
# A 33-point sweep of the normalized input from -0.8 to +0.8 against out, as the transfer
# benches write it. A reversed input or amplifier still gives a clean line, so the slope is
# checked too. Result: the inputs, the outputs, and the gain and offset of their line.
proc demtra::fit::transfer {path {input x}} {
    set name [file tail $path]
    set rows [read_table $path 2]
    if {[llength $rows] != 33} {
        error "$name holds [llength $rows] points, not the 33 of $input = -0.8 to +0.8"
    }
    set inputs [lmap row $rows {lindex $row 0}]
    set outputs [lmap row $rows {lindex $row 1}]
    if {abs([lindex $inputs 0] + 0.8) > 1e-6 || abs([lindex $inputs end] - 0.8) > 1e-6} {
        error "$name runs from $input = [lindex $inputs 0] to [lindex $inputs end], not -0.8 to +0.8"
    }
    lassign [line $inputs $outputs] gain offset
    if {$gain <= 0} {
        error [format "out falls with %s (gain %.6f V), so the input or the amplifier is reversed" $input $gain]
    }
    return [list $inputs $outputs $gain $offset]
}

# GAIN AGAINST A REFERENCE GAIN
# Result: 100 |gain - reference| / reference, in %.
proc demtra::fit::gain_difference_pct {gain reference} {
    foreach value [list $gain $reference] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "a gain of '$value' is not a number"
        }
    }
    if {$reference <= 0} {
        error "a reference gain of $reference is not positive"
    }
    return [expr {100.0*abs($gain - $reference)/$reference}]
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

# POLYNOMIAL
# Result: coefficients c0 .. c(degree) of y = c0 + c1 x + c2 x^2 + ...
proc demtra::fit::polynomial {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count <= $degree} {
        error "a polynomial of degree $degree needs more than $degree x, y pairs of equal count"
    }
    set basis {}
    for {set power 0} {$power <= $degree} {incr power} {
        lappend basis [lmap x $xs {expr {pow($x, $power)}}]
    }
    if {[catch {least_squares $basis $ys} coefficients]} {
        error "the x values do not spread enough for degree $degree"
    }
    return $coefficients
}

# LEAST SQUARES
# basis: one list of values a function, each as long as ys. Result: the weight of each
# function in the least-squares sum, from the normal equations.
proc demtra::fit::least_squares {basis ys} {
    set matrix {}
    foreach row $basis {
        set line {}
        foreach column [concat $basis [list $ys]] {
            set sum 0.0
            foreach a $row b $column {
                set sum [expr {$sum + $a*$b}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    return [solve $matrix]
}

# NORMAL EQUATIONS
# matrix: the rows of an augmented square system. Elimination with partial pivoting.
proc demtra::fit::solve {matrix} {
    set size [llength $matrix]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-12} {
            error "the normal equations are singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $matrix $row $pivot]/[lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor*[lindex $matrix $pivot $column]}]
            }
        }
    }

    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size]/[lindex $matrix $row $row]}]
    }
    return $coefficients
}

# RESIDUALS FROM THE FITTED LINE
proc demtra::fit::residuals {xs ys} {
    lassign [line $xs $ys] slope offset
    set values {}
    foreach x $xs y $ys {
        lappend values [expr {$y - ($offset + $slope*$x)}]
    }
    return $values
}

# NONLINEARITY OF TWO TRANSFERS AGAINST EACH OTHER
# Each curve is taken from its own fitted line. Result: the largest difference of the two
# residuals at one x, in % of the first curve's full scale.
proc demtra::fit::inl_difference_pct_fs {xs reference ys} {
    if {[llength $reference] != [llength $ys]} {
        error "curves of unequal length"
    }
    lassign [line $xs $reference] slope offset
    if {$slope == 0} {
        error "the fitted gain is zero"
    }
    set differences {}
    foreach a [residuals $xs $reference] b [residuals $xs $ys] {
        lappend differences [expr {$a - $b}]
    }
    return [expr {100.0*[worst_abs $differences]/(2.0*abs($slope))}]
}

# VALUE AT A TIME, INTERPOLATED
proc demtra::fit::value_at {times values time} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "interpolation needs at least two samples of equal count"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "the record does not reach the time $time"
    }
    set previous_time {}
    foreach sample $times value $values {
        if {$sample >= $time} {
            if {$previous_time eq "" || $sample == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value)*($time - $previous_time)/($sample - $previous_time)}]
        }
        set previous_time $sample
        set previous_value $value
    }
}

# SETTLING
# The last time, between start and final, at which the value is outside the band of
# tolerance x |final value| around the final value, interpolated between samples.
proc demtra::fit::settle_time {times values start final tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "settling needs at least three samples of equal count"
    }
    if {$final <= $start || [lindex $times end] < $final} {
        error "the record does not reach the final time"
    }
    set band [expr {$tolerance*abs([value_at $times $values $final])}]
    return [settle_time_in_band $times $values $start $final $band]
}

# SETTLING INTO A FIXED BAND
# As settle_time, with the half-width of the band given in the unit of the values.
proc demtra::fit::settle_time_in_band {times values start final band} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "settling needs at least three samples of equal count"
    }
    if {$final <= $start || [lindex $times end] < $final} {
        error "the record does not reach the final time"
    }
    if {![string is double -strict $band] || !($band > 0)} {
        error "a settling band of '$band' is not a positive number"
    }
    set target [value_at $times $values $final]

    set settled {}
    set previous_time {}
    foreach time $times value $values {
        if {$time < $start} continue
        if {$time > $final} break
        set error [expr {abs($value - $target)}]
        if {$error > $band} {
            set settled {}
        } elseif {$settled eq ""} {
            if {$previous_time eq ""} {
                set settled $time
            } else {
                set settled [expr {$previous_time + ($time - $previous_time)*($previous_error - $band)/($previous_error - $error)}]
            }
        }
        set previous_time $time
        set previous_error $error
    }
    if {$settled eq ""} {
        error "the value never entered the band"
    }
    return [expr {$settled - $start}]
}

# FIRST-ORDER LAG
# The time constant with which a first-order step from start to final enters the band of
# tolerance x |final| after settle.
proc demtra::fit::lag_time_constant {start final settle tolerance} {
    return [lag_time_constant_in_band $start $final $settle [expr {$tolerance*abs($final)}]]
}

# As lag_time_constant, with the half-width of the band given in volts.
proc demtra::fit::lag_time_constant_in_band {start final settle band} {
    set step [expr {abs($final - $start)}]
    if {$settle <= 0 || $step <= $band} {
        error "a step of $step inside a band of $band gives no time constant"
    }
    return [expr {$settle/log($step/$band)}]
}

# FIRST RISING CROSSING OF A LEVEL, INTERPOLATED
proc demtra::fit::rising_edge {times values level} {
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_value < $level && $value >= $level} {
            return [expr {$previous_time + ($time - $previous_time)*($level - $previous_value)/($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "no rising crossing of $level"
}

# PLANE
# Least squares of z = c0 + cx x + cy y. Result: c0 cx cy.
proc demtra::fit::plane {xs ys zs} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count != [llength $zs] || $count < 4} {
        error "a plane needs at least four x, y, z triples of equal count"
    }
    if {[catch {least_squares [list [lrepeat $count 1.0] $xs $ys] $zs} coefficients]} {
        error "the x and y values do not spread over a plane"
    }
    return $coefficients
}

# RESIDUAL FROM THE FITTED PLANE
# Largest residual from the plane, in % of the full scale of x's own line (2 x its gain).
proc demtra::fit::plane_pct_fs {xs ys zs} {
    lassign [line $xs $zs] slope offset
    if {$slope == 0} {
        error "the fitted gain is zero"
    }
    lassign [plane $xs $ys $zs] constant x_gain y_gain
    set residuals {}
    foreach x $xs y $ys z $zs {
        lappend residuals [expr {$z - ($constant + $x_gain*$x + $y_gain*$y)}]
    }
    return [expr {100.0*[worst_abs $residuals]/(2.0*abs($slope))}]
}
