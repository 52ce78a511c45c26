package require tcltest 2.5
namespace import ::tcltest::*

namespace eval linearity_y_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Runs the bench's post script on the tables given as a dict of name and text.
    proc run {tables} {
        variable root
        set folder [makeDirectory run_linearity_y]
        dict for {name text} $tables {
            makeFile $text $name $folder
        }
        set saved [array get ::env SIGNOFF_DIR]
        set ::env(SIGNOFF_DIR) $folder
        try {
            return [exec tclsh [file join $root scripts linearity_y.tcl] 2>@1]
        } finally {
            unset ::env(SIGNOFF_DIR)
            if {$saved ne ""} { array set ::env $saved }
            removeDirectory run_linearity_y
        }
    }

    proc figures {output names} {
        lmap name $names {
            if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
                error "no $name in: $output"
            }
            set value
        }
    }

    # Input from -0.8 to +0.8 in 33 steps, out from the script with x bound.
    proc table {script {step 0.05}} {
        set text ""
        set count [expr {round(1.6/$step)}]
        for {set index 0} {$index <= $count} {incr index} {
            set x [expr {-0.8 + $step*$index}]
            append text [format " %e  %.9e\n" $x [apply [list x $script] $x]]
        }
        return $text
    }

    proc both {y_script x_script} {
        dict create linearity_y.dat [table $y_script] linearity_x.dat [table $x_script]
    }

    # A bow a y^2 fits its line with the mean of y^2 (0.226667 on this sweep) and leaves
    # a (0.64 - 0.226667) at the ends: 0.0045 V of bow on 0.909 V of full scale is 0.20462% FS.
    test linearity_y-1 {a bowed y transfer with a 1% higher gain gives its known figures} -body {
        figures [run [both {expr {0.905 + 0.4545*$x + 0.0045*$x*$x}} {expr {0.9 + 0.45*$x}}]] \
            {gain_y_v gain_x_v offset_y_v inl_pct_fs gain_difference_pct}
    } -result {0.454500 0.450000 0.906020 0.20462 1.0000}

    test linearity_y-2 {a y gain 1% under x gives the same difference} -body {
        figures [run [both {expr {0.9 + 0.4455*$x}} {expr {0.9 + 0.45*$x}}]] {gain_difference_pct}
    } -result {1.0000}

    test linearity_y-3 {the x gain is the reference, so the two orders differ} -body {
        list [figures [run [both {expr {0.9 + 0.4545*$x}} {expr {0.9 + 0.45*$x}}]] {gain_difference_pct}] \
            [figures [run [both {expr {0.9 + 0.45*$x}} {expr {0.9 + 0.4545*$x}}]] {gain_difference_pct}]
    } -result {1.0000 0.9901}

    # A diagonal pairing gives the x sweep's result in the y phase, and MB4 on the wrong
    # side halves the y gain.
    test linearity_y-4 {half the y gain reads 50%} -body {
        figures [run [both {expr {0.675 + 0.225*$x}} {expr {0.9 + 0.45*$x}}]] {gain_difference_pct}
    } -result {50.0000}

    test linearity_y-5 {a reversed y phase fails} -body {
        run [both {expr {0.9 - 0.45*$x}} {expr {0.9 + 0.45*$x}}]
    } -returnCodes error -match glob -result {*out falls with y*}

    test linearity_y-6 {a missing x table fails} -body {
        run [dict create linearity_y.dat [table {expr {0.9 + 0.45*$x}}]]
    } -returnCodes error -match glob -result {*no table at*linearity_x.dat*}

    test linearity_y-7 {a missing y table fails} -body {
        run [dict create linearity_x.dat [table {expr {0.9 + 0.45*$x}}]]
    } -returnCodes error -match glob -result {*no table at*linearity_y.dat*}

    test linearity_y-8 {a garbled y row fails} -body {
        set y [string map {" 9.000000000e-01" " 9.0000OO000e-01"} [table {expr {0.9 + 0.45*$x}}]]
        run [dict create linearity_y.dat $y linearity_x.dat [table {expr {0.9 + 0.45*$x}}]]
    } -returnCodes error -match glob -result {*is not a number*}

    test linearity_y-9 {a coarser y sweep fails} -body {
        run [dict create linearity_y.dat [table {expr {0.9 + 0.45*$x}} 0.1] linearity_x.dat [table {expr {0.9 + 0.45*$x}}]]
    } -returnCodes error -match glob -result {*not the 33 of y*}
}
