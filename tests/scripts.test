package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs a bench script on a table written here, as signoff runs it after a deck.
proc run_script {script table name} {
    global root
    set folder [makeDirectory run_$name]
    if {$table ne ""} {
        makeFile $table $name.dat $folder
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec tclsh [file join $root scripts $script] 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        if {$saved ne ""} { array set ::env $saved }
        removeDirectory run_$name
    }
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc table {xs script} {
    set text ""
    foreach x $xs {
        append text [format " %e  %s\n" $x [apply [list x $script] $x]]
    }
    return $text
}

proc sweep {from to step} {
    set values {}
    set count [expr {round(($to - $from)/$step)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [expr {$from + $index*$step}]
    }
    return $values
}

# LINEARITY SCRIPT
test linearity-1 {a bowed transfer prints its gain, offset and nonlinearity} -body {
    set xs [sweep -0.8 0.8 0.05]
    set output [run_script linearity.tcl [table $xs {
        format %.9e [expr {0.9 + 0.45*$x + 0.009*$x*$x}]
    }] linearity]
    # An even bow a x^2 fits offset 0.9 + a mean(x^2) and leaves a (0.64 - mean(x^2)) at the ends.
    set squares 0.0
    foreach x $xs { set squares [expr {$squares + $x*$x/[llength $xs]}] }
    set offset [expr {0.9 + 0.009*$squares}]
    set expected [expr {100.0*0.009*(0.64 - $squares)/0.9}]
    list [figure $output gain_v] [expr {abs([figure $output offset_v] - $offset) < 2e-6}] \
        [expr {abs([figure $output inl_pct_fs] - $expected) < 1e-4}]
} -result {0.450000 1 1}

test linearity-2 {a missing table fails the script} -body {
    run_script linearity.tcl "" linearity
} -returnCodes error -match glob -result {*no table at*}

test linearity-3 {a table with the wrong number of points fails} -body {
    run_script linearity.tcl [table [sweep -0.8 0.8 0.1] {expr {0.9 + 0.45*$x}}] linearity
} -returnCodes error -match glob -result {*not the 33*}

# SUM SCALE SCRIPT
# Columns: x and out for S = 28 uA (full scale), then 14 uA, then 56 uA.
test sum_scale-1 {the worst spread across sums, in % of the 28 uA line} -body {
    set text ""
    foreach x [sweep -0.4 0.4 0.05] {
        set base [expr {0.9 + 0.45*$x}]
        set low [expr {$base - 0.0027*$x}]
        set high [expr {$base + 0.0018*$x}]
        append text [format "%e %e %e %e %e %e\n" $x $base $x $low $x $high]
    }
    figure [run_script sum_scale.tcl $text sum_scale] change_pct_fs
} -result {0.20000}

test sum_scale-2 {a garbled row fails the script} -body {
    set text ""
    foreach x [sweep -0.4 0.4 0.05] {
        append text [format "%e 0.9 %e 0.9 %e 0.9\n" $x $x $x]
    }
    append text "0.45 0.9 0.45 overflow 0.45 0.9\n"
    run_script sum_scale.tcl $text sum_scale
} -returnCodes error -match glob -result {*is not a number*}
