package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]

proc points {from to step} {
    set values {}
    set count [expr {round(($to - $from)/$step)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [expr {$from + $index*$step}]
    }
    return $values
}

proc curve {xs script} {
    set ys {}
    foreach x $xs {
        lappend ys [uplevel 1 [list apply [list x $script] $x]]
    }
    return $ys
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

# LINE
test fit-line-1 {a straight line is fitted exactly} -body {
    set xs [points -0.8 0.8 0.05]
    lassign [demtra::fit::line $xs [curve $xs {expr {0.9 + 0.45*$x}}]] slope offset
    list [near $slope 0.45] [near $offset 0.9]
} -result {1 1}

test fit-line-2 {x values that do not spread are refused} -body {
    demtra::fit::line {0.1 0.1 0.1} {1 2 3}
} -returnCodes error -match glob -result {*do not spread*}

test fit-line-3 {unequal lists are refused} -body {
    demtra::fit::line {0 1 2} {1 2}
} -returnCodes error -match glob -result {*equal count*}

# NONLINEARITY
test fit-inl-1 {a straight line has no nonlinearity} -body {
    set xs [points -0.8 0.8 0.05]
    near [demtra::fit::inl_pct_fs $xs [curve $xs {expr {0.9 + 0.45*$x}}]] 0.0
} -result 1

# y = x + a x^2 on x = -1, -0.5, 0, 0.5, 1 fits slope 1 and offset a/2, so the
# worst residual is a/2 and the nonlinearity is 100 (a/2) / 2 = 25 a percent.
test fit-inl-2 {a known parabola gives its known residual} -body {
    set xs {-1 -0.5 0 0.5 1}
    demtra::fit::inl_pct_fs $xs [curve $xs {expr {$x + 0.01*$x*$x}}]
} -match glob -result {0.25*}

test fit-inl-3 {doubling the bow doubles the figure} -body {
    set xs {-1 -0.5 0 0.5 1}
    set single [demtra::fit::inl_pct_fs $xs [curve $xs {expr {$x + 0.01*$x*$x}}]]
    set double [demtra::fit::inl_pct_fs $xs [curve $xs {expr {$x + 0.02*$x*$x}}]]
    near [expr {$double/$single}] 2.0
} -result 1

test fit-inl-4 {an inverted transfer gives the same figure} -body {
    set xs {-1 -0.5 0 0.5 1}
    set rising [demtra::fit::inl_pct_fs $xs [curve $xs {expr {$x + 0.01*$x*$x}}]]
    set falling [demtra::fit::inl_pct_fs $xs [curve $xs {expr {-$x - 0.01*$x*$x}}]]
    near $rising $falling
} -result 1

test fit-inl-5 {full scale is twice the gain, not the swept span} -body {
    set xs {-1 -0.5 0 0.5 1}
    demtra::fit::inl_pct_fs $xs [curve $xs {expr {0.9 + 0.45*$x + 0.0045*$x*$x}}]
} -match glob -result {0.25*}

test fit-inl-6 {a flat output is refused} -body {
    demtra::fit::inl_pct_fs {-1 0 1} {0.9 0.9 0.9}
} -returnCodes error -match glob -result {*gain is zero*}

# WORST VALUE
test fit-worst-1 {the largest magnitude wins in any order} -body {
    list [demtra::fit::worst_abs {1 -3 2}] [demtra::fit::worst_abs {-3 2 1}] \
        [demtra::fit::worst_abs {2 1 -3}]
} -result {3 3 3}

test fit-worst-2 {unequal positive values in both orders} -body {
    list [demtra::fit::worst_abs {0.2 0.7}] [demtra::fit::worst_abs {0.7 0.2}]
} -result {0.7 0.7}

test fit-worst-3 {an empty list is refused} -body {
    demtra::fit::worst_abs {}
} -returnCodes error -match glob -result {*no values*}

# SUM CHANGE
# Full scale comes from the first curve (gain 0.45, so 0.9 V). Spreads of 9, 4.5 and
# 3 mV give 1% as the worst, in whichever order the curves come.
test fit-sum-1 {the widest spread between curves sets the figure} -body {
    set xs {-0.4 0 0.4}
    set first [curve $xs {expr {0.9 + 0.45*$x}}]
    set second {0.729 0.9045 1.08}
    set third {0.72 0.9 1.077}
    list [format %.6f [demtra::fit::sum_change_pct_fs $xs [list $first $second $third]]] \
        [format %.6f [demtra::fit::sum_change_pct_fs $xs [list $first $third $second]]]
} -result {1.000000 1.000000}

test fit-sum-2 {equal curves give no change} -body {
    set xs {-0.4 0 0.4}
    set first [curve $xs {expr {0.9 + 0.45*$x}}]
    near [demtra::fit::sum_change_pct_fs $xs [list $first $first $first]] 0.0
} -result 1

test fit-sum-3 {one curve is not enough} -body {
    demtra::fit::sum_change_pct_fs {-0.4 0 0.4} {{0.72 0.9 1.08}}
} -returnCodes error -match glob -result {*at least two*}

test fit-sum-4 {curves of unequal length are refused} -body {
    demtra::fit::sum_change_pct_fs {-0.4 0 0.4} {{0.72 0.9 1.08} {0.72 0.9}}
} -returnCodes error -match glob -result {*unequal length*}

# TABLE READING
set scratch [makeDirectory fit_tables]

test fit-table-1 {a missing table fails} -body {
    demtra::fit::read_table [file join $scratch absent.dat] 2
} -returnCodes error -match glob -result {no table at*}

test fit-table-2 {a word in place of a number fails} -body {
    set path [makeFile "-0.1 0.85\n0.0 nan-ish\n0.1 0.95\n" garbled.dat $scratch]
    demtra::fit::read_table $path 2
} -returnCodes error -match glob -result {*is not a number}

test fit-table-3 {a short row fails} -body {
    set path [makeFile "-0.1 0.85\n0.0\n0.1 0.95\n" short.dat $scratch]
    demtra::fit::read_table $path 2
} -returnCodes error -match glob -result {*expected 2 columns*}

test fit-table-4 {too few rows for a line fail} -body {
    set path [makeFile "-0.1 0.85\n0.1 0.95\n" two.dat $scratch]
    demtra::fit::read_table $path 2
} -returnCodes error -match glob -result {*too few*}

test fit-table-5 {wrdata rows are read as numbers} -body {
    set path [makeFile " -1.000000e-01  8.500000e-01\n 0.000000e+00  9.000000e-01\n 1.000000e-01  9.500000e-01\n" good.dat $scratch]
    llength [demtra::fit::read_table $path 2]
} -result 3

removeDirectory fit_tables

# POLYNOMIAL
test fit-polynomial-1 {a known cubic is recovered} -body {
    set xs [points -0.8 0.8 0.05]
    set coefficients [demtra::fit::polynomial $xs [curve $xs {expr {0.901 + 0.45*$x + 0.002*$x*$x - 0.003*$x*$x*$x}}] 3]
    lmap value $coefficients expected {0.901 0.45 0.002 -0.003} {near $value $expected 1e-9}
} -result {1 1 1 1}

test fit-polynomial-2 {the sign and size of the square term are kept} -body {
    set xs [points -0.8 0.8 0.05]
    set plus [lindex [demtra::fit::polynomial $xs [curve $xs {expr {$x + 0.004*$x*$x}}] 3] 2]
    set minus [lindex [demtra::fit::polynomial $xs [curve $xs {expr {$x - 0.002*$x*$x}}] 3] 2]
    list [near $plus 0.004] [near $minus -0.002]
} -result {1 1}

test fit-polynomial-3 {too few points for the degree fail} -body {
    demtra::fit::polynomial {0 0.5 1} {1 2 3} 3
} -returnCodes error -match glob -result {*needs more than 3*}

test fit-polynomial-4 {repeated x values fail} -body {
    demtra::fit::polynomial {0.5 0.5 0.5 0.5 0.5} {1 2 3 4 5} 3
} -returnCodes error -match glob -result {*do not spread*}

# NONLINEARITY DIFFERENCE
test fit-difference-1 {a gain and offset change alone make no difference} -body {
    set xs [points -0.8 0.8 0.05]
    set first [curve $xs {expr {0.9 + 0.45*$x + 0.002*$x*$x}}]
    set second [curve $xs {expr {0.88 + 0.40*$x + 0.002*$x*$x}}]
    near [demtra::fit::inl_difference_pct_fs $xs $first $second] 0.0
} -result 1

# x^2 on x = -1, -0.5, 0, 0.5, 1 leaves residuals from +0.5 to -0.5 around its line, so
# 0.01 x^2 against a straight line of gain 1 differs by 0.5 x 0.01 / 2 = 0.25% FS.
test fit-difference-2 {a known bow against a straight line} -body {
    set xs {-1 -0.5 0 0.5 1}
    demtra::fit::inl_difference_pct_fs $xs [curve $xs {expr {$x}}] [curve $xs {expr {$x + 0.01*$x*$x}}]
} -match glob -result {0.25*}

test fit-difference-3 {the two orders agree when both gains are equal} -body {
    set xs {-1 -0.5 0 0.5 1}
    set first [curve $xs {expr {$x + 0.01*$x*$x}}]
    set second [curve $xs {expr {$x - 0.005*$x*$x}}]
    near [demtra::fit::inl_difference_pct_fs $xs $first $second] [demtra::fit::inl_difference_pct_fs $xs $second $first] 1e-6
} -result 1

test fit-difference-4 {curves of unequal length fail} -body {
    demtra::fit::inl_difference_pct_fs {0 0.5 1} {1 2 3} {1 2}
} -returnCodes error -match glob -result {*unequal length*}

# SETTLING
# A first-order step from 0.2 to 1.0 V with tau = 5 us, starting at 20 us: it enters the band
# of 0.1% of 1.0 V at tau ln(0.8/0.001) = 33.42 us.
proc lag_record {tau} {
    set times {}
    set values {}
    for {set step 0} {$step <= 2250} {incr step} {
        set time [expr {$step*0.1e-6}]
        lappend times $time
        if {$time < 20e-6} {
            lappend values 0.2
        } else {
            lappend values [expr {1.0 - 0.8*exp(-($time - 20e-6)/$tau)}]
        }
    }
    return [list $times $values]
}

test fit-settle-1 {a known lag settles at its known time} -body {
    lassign [lag_record 5e-6] times values
    near [demtra::fit::settle_time $times $values 20e-6 220e-6 0.001] [expr {5e-6*log(800.0)}] 0.05e-6
} -result 1

test fit-settle-2 {twice the time constant takes twice as long} -body {
    lassign [lag_record 5e-6] times values
    set single [demtra::fit::settle_time $times $values 20e-6 220e-6 0.001]
    lassign [lag_record 10e-6] times values
    set double [demtra::fit::settle_time $times $values 20e-6 220e-6 0.001]
    near [expr {$double/$single}] 2.0 0.01
} -result 1

test fit-settle-3 {a falling step is timed like a rising one} -body {
    lassign [lag_record 5e-6] times values
    set falling [lmap value $values {expr {1.2 - $value}}]
    # from 1.0 down to 0.2, band 0.2 mV: tau ln(0.8/0.0002)
    near [demtra::fit::settle_time $times $falling 20e-6 220e-6 0.001] [expr {5e-6*log(4000.0)}] 0.05e-6
} -result 1

# Straight pieces: 0.2 V to 20 us, up to 1.0 V at 25 us, over to 1.004 V at 27 us and back to
# 1.0 V at 31 us. The value enters the 1 mV band near 25 us, leaves it at 25.5 us and enters it
# for the last time at 30 us, so the settling time is 10 us and not the first entry's 5.
test fit-settle-overshoot {an overshoot is timed from its last exit} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 2250} {incr step} {
        set time [expr {$step*0.1e-6}]
        lappend times $time
        lappend values [expr {$time <= 20e-6 ? 0.2
            : $time <= 25e-6 ? 0.2 + 0.8*($time - 20e-6)/5e-6
            : $time <= 27e-6 ? 1.0 + 0.004*($time - 25e-6)/2e-6
            : $time <= 31e-6 ? 1.004 - 0.004*($time - 27e-6)/4e-6
            : 1.0}]
    }
    near [demtra::fit::settle_time $times $values 20e-6 220e-6 0.001] 10e-6 1e-9
} -result 1

test fit-settle-4 {a record that stops before the final time fails} -body {
    lassign [lag_record 5e-6] times values
    demtra::fit::settle_time $times $values 20e-6 300e-6 0.001
} -returnCodes error -match glob -result {*does not reach*}

test fit-settle-5 {the lag time constant undoes the settling time} -body {
    near [demtra::fit::lag_time_constant 0.2 1.0 [expr {5e-6*log(800.0)}] 0.001] 5e-6 1e-12
} -result 1

test fit-settle-6 {a step inside the band has no time constant} -body {
    demtra::fit::lag_time_constant 0.9995 1.0 10e-6 0.001
} -returnCodes error -match glob -result {*no time constant*}

# EDGES
test fit-edge-1 {a rising ramp crosses half way at its known time} -body {
    near [demtra::fit::rising_edge {0 1e-6 2e-6 3e-6} {0 0 1.8 1.8} 0.9] 1.5e-6 1e-12
} -result 1

test fit-edge-2 {a falling edge is not taken for a rising one} -body {
    near [demtra::fit::rising_edge {0 1e-6 2e-6 3e-6 4e-6} {1.8 0 0 1.8 1.8} 0.9] 2.5e-6 1e-12
} -result 1

test fit-edge-3 {a record with no rising crossing fails} -body {
    demtra::fit::rising_edge {0 1e-6 2e-6} {1.8 1.8 0} 0.9
} -returnCodes error -match glob -result {no rising crossing*}

# VALUE AT A TIME
test fit-value-1 {a value between samples is interpolated} -body {
    list [near [demtra::fit::value_at {0 1e-6 2e-6} {0.2 0.6 1.0} 0.5e-6] 0.4] \
        [near [demtra::fit::value_at {0 1e-6 2e-6} {0.2 0.6 1.0} 1.75e-6] 0.9]
} -result {1 1}

test fit-value-2 {the first and last samples are reached} -body {
    list [demtra::fit::value_at {0 1e-6 2e-6} {0.2 0.6 1.0} 0] \
        [demtra::fit::value_at {0 1e-6 2e-6} {0.2 0.6 1.0} 2e-6]
} -result {0.2 1.0}

test fit-value-3 {a time outside the record fails} -body {
    demtra::fit::value_at {0 1e-6 2e-6} {0.2 0.6 1.0} 3e-6
} -returnCodes error -match glob -result {*does not reach*}

test fit-value-4 {unequal lists fail} -body {
    demtra::fit::value_at {0 1e-6 2e-6} {0.2 0.6} 1e-6
} -returnCodes error -match glob -result {*equal count*}

# SETTLING INTO A FIXED BAND
# The lag of fit-settle-1 enters a band of 0.5 mV at tau ln(0.8/0.0005) = 36.89 us.
test fit-band-1 {a known lag enters a fixed band at its known time} -body {
    lassign [lag_record 5e-6] times values
    near [demtra::fit::settle_time_in_band $times $values 20e-6 220e-6 0.0005] [expr {5e-6*log(1600.0)}] 0.05e-6
} -result 1

test fit-band-2 {a band of tolerance x the final value gives settle_time's answer} -body {
    lassign [lag_record 5e-6] times values
    near [demtra::fit::settle_time_in_band $times $values 20e-6 220e-6 0.001] \
        [demtra::fit::settle_time $times $values 20e-6 220e-6 0.001] 1e-12
} -result 1

test fit-band-3 {a wider band is entered sooner, whichever is given first} -body {
    lassign [lag_record 5e-6] times values
    set narrow [demtra::fit::settle_time_in_band $times $values 20e-6 220e-6 0.0005]
    set wide [demtra::fit::settle_time_in_band $times $values 20e-6 220e-6 0.002]
    list [expr {$wide < $narrow}] [near [expr {$narrow - $wide}] [expr {5e-6*log(4.0)}] 0.05e-6]
} -result {1 1}

test fit-band-4 {a garbled or zero band fails} -body {
    lassign [lag_record 5e-6] times values
    list [catch {demtra::fit::settle_time_in_band $times $values 20e-6 220e-6 0.9mV} first] $first \
        [catch {demtra::fit::settle_time_in_band $times $values 20e-6 220e-6 0} second] $second
} -result {1 {a settling band of '0.9mV' is not a positive number} 1 {a settling band of '0' is not a positive number}}

test fit-band-5 {a record that stops before the final time fails} -body {
    lassign [lag_record 5e-6] times values
    demtra::fit::settle_time_in_band $times $values 20e-6 300e-6 0.0005
} -returnCodes error -match glob -result {*does not reach*}

test fit-band-6 {the lag time constant in a band undoes the settling time} -body {
    list [near [demtra::fit::lag_time_constant_in_band 0.2 1.0 [expr {5e-6*log(1600.0)}] 0.0005] 5e-6 1e-12] \
        [near [demtra::fit::lag_time_constant_in_band 1.0 0.2 [expr {5e-6*log(1600.0)}] 0.0005] 5e-6 1e-12]
} -result {1 1}

test fit-band-7 {a step inside the band has no time constant} -body {
    demtra::fit::lag_time_constant_in_band 0.5301 0.5297 10e-6 0.0009
} -returnCodes error -match glob -result {*no time constant*}

# TRANSFER TABLE
set scratch [makeDirectory fit_transfers]

proc transfer_file {name script {step 0.05}} {
    global scratch
    set text ""
    foreach input [points -0.8 0.8 $step] {
        append text [format " %e  %.9e\n" $input [apply [list x $script] $input]]
    }
    makeFile $text $name $scratch
}

test fit-transfer-1 {a known line gives its points, gain and offset} -body {
    lassign [demtra::fit::transfer [transfer_file line.dat {expr {0.901 + 0.452*$x}}] y] inputs outputs gain offset
    list [llength $inputs] [llength $outputs] [near $gain 0.452] [near $offset 0.901]
} -result {33 33 1 1}

test fit-transfer-2 {a falling transfer fails with the name of its input} -body {
    demtra::fit::transfer [transfer_file falling.dat {expr {0.9 - 0.45*$x}}] y
} -returnCodes error -match glob -result {out falls with y (gain -0.450000 V)*}

test fit-transfer-3 {a coarser sweep fails} -body {
    demtra::fit::transfer [transfer_file coarse.dat {expr {0.9 + 0.45*$x}} 0.1] y
} -returnCodes error -result {coarse.dat holds 17 points, not the 33 of y = -0.8 to +0.8}

test fit-transfer-4 {a shifted range fails} -body {
    set text ""
    foreach input [points -0.7 0.9 0.05] {
        append text [format " %e  %.9e\n" $input [expr {0.9 + 0.45*$input}]]
    }
    demtra::fit::transfer [makeFile $text shifted.dat $scratch]
} -returnCodes error -match glob -result {shifted.dat runs from x = -7.000000e-01 to 9.000000e-01, not -0.8 to +0.8}

test fit-transfer-5 {a missing table fails} -body {
    demtra::fit::transfer [file join $scratch absent.dat] y
} -returnCodes error -match glob -result {no table at*}

removeDirectory fit_transfers

# GAIN DIFFERENCE
test fit-gain-1 {a known difference, and its two orders} -body {
    list [format %.6f [demtra::fit::gain_difference_pct 0.4545 0.45]] \
        [format %.6f [demtra::fit::gain_difference_pct 0.45 0.4545]] \
        [format %.6f [demtra::fit::gain_difference_pct 0.4455 0.45]]
} -result {1.000000 0.990099 1.000000}

test fit-gain-2 {equal gains make no difference} -body {
    demtra::fit::gain_difference_pct 0.452381 0.452381
} -result 0.0

test fit-gain-3 {a garbled gain fails} -body {
    list [catch {demtra::fit::gain_difference_pct 0.45V 0.45} first] $first \
        [catch {demtra::fit::gain_difference_pct 0.45 nan} second] $second
} -result {1 {a gain of '0.45V' is not a number} 1 {a gain of 'nan' is not a number}}

test fit-gain-4 {a reference gain that is not positive fails} -body {
    demtra::fit::gain_difference_pct 0.45 0.0
} -returnCodes error -result {a reference gain of 0.0 is not positive}
