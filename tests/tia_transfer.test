package require tcltest 2.5
namespace import ::tcltest::*

namespace eval tia_transfer_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Runs the bench's post script (linearity.tcl on tia_transfer.dat) on a table written
    # here, as signoff runs it after the deck.
    proc run {table} {
        variable root
        set folder [makeDirectory run_tia_transfer]
        if {$table ne ""} {
            makeFile $table tia_transfer.dat $folder
        }
        set saved [array get ::env SIGNOFF_DIR]
        set ::env(SIGNOFF_DIR) $folder
        try {
            return [exec tclsh [file join $root scripts linearity.tcl] tia_transfer.dat 2>@1]
        } finally {
            unset ::env(SIGNOFF_DIR)
            if {$saved ne ""} { array set ::env $saved }
            removeDirectory run_tia_transfer
        }
    }

    proc figure {output name} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "no $name in: $output"
        }
        return $value
    }

    # x from -0.8 to +0.8 in 33 steps, out from the script with x bound
    proc table {script {first 0} {last 32}} {
        set text ""
        for {set index $first} {$index <= $last} {incr index} {
            set x [expr {-0.8 + 0.05*$index}]
            append text [format " %e  %.9e\n" $x [apply [list {x index} $script] $x $index]]
        }
        return $text
    }

    # Second differences (a, -2a, a) over three neighbouring points have zero mean and
    # zero slope, so the fitted line stays 0.9 + 0.45 x and the residuals are the bumps.
    proc bumps {left right} {
        return [table [format {
            set bump [lindex {%s} $index]
            expr {0.9 + 0.45*$x + ($bump eq "" ? 0 : $bump)}
        } [list $left [expr {-2*$left}] $left {*}[lrepeat 27 0] $right [expr {-2*$right}] $right]]]
    }
}

# TRANSFER SCRIPT ON THE AMPLIFIER'S TABLE
test tia_transfer-1 {a bowed transfer prints its gain, offset and nonlinearity} -body {
    set output [tia_transfer_test::run [tia_transfer_test::table {expr {0.9 + 0.45*$x + 0.0009*$x*$x}}]]
    # a x^2 fits offset 0.9 + a mean(x^2) and leaves a (0.64 - mean(x^2)) at the ends.
    set squares 0.0
    for {set index 0} {$index <= 32} {incr index} {
        set x [expr {-0.8 + 0.05*$index}]
        set squares [expr {$squares + $x*$x/33.0}]
    }
    set expected [expr {100.0*0.0009*(0.64 - $squares)/0.9}]
    list [tia_transfer_test::figure $output gain_v] \
        [expr {abs([tia_transfer_test::figure $output offset_v] - 0.9 - 0.0009*$squares) < 2e-6}] \
        [expr {abs([tia_transfer_test::figure $output inl_pct_fs] - $expected) < 1e-4}]
} -result {0.450000 1 1}

test tia_transfer-2 {the larger residual wins at the low end} -body {
    tia_transfer_test::figure [tia_transfer_test::run [tia_transfer_test::bumps 0.002 0.001]] inl_pct_fs
} -result {0.44444}

test tia_transfer-3 {the larger residual wins at the high end} -body {
    tia_transfer_test::figure [tia_transfer_test::run [tia_transfer_test::bumps 0.001 0.002]] inl_pct_fs
} -result {0.44444}

test tia_transfer-4 {a transfer that falls with x fails} -body {
    tia_transfer_test::run [tia_transfer_test::table {expr {0.9 - 0.45*$x}}]
} -returnCodes error -match glob -result {*out falls with x*}

test tia_transfer-5 {a missing table fails} -body {
    tia_transfer_test::run ""
} -returnCodes error -match glob -result {*no table at*}

test tia_transfer-6 {a garbled row fails} -body {
    set text [tia_transfer_test::table {expr {0.9 + 0.45*$x}}]
    tia_transfer_test::run [string map {" 9.000000000e-01" " overflow"} $text]
} -returnCodes error -match glob -result {*is not a number*}

test tia_transfer-7 {a sweep short of its last point fails} -body {
    tia_transfer_test::run [tia_transfer_test::table {expr {0.9 + 0.45*$x}} 0 31]
} -returnCodes error -match glob -result {*not the 33*}

test tia_transfer-8 {a sweep over the wrong range fails} -body {
    tia_transfer_test::run [tia_transfer_test::table {expr {0.9 + 0.45*$x}} 1 33]
} -returnCodes error -match glob -result {*not -0.8 to +0.8*}
