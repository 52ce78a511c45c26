package require tcltest 2.5
namespace import ::tcltest::*

namespace eval adc_weights_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Runs the post script on a table written here. An empty table leaves no file.
    proc run {table} {
        variable root
        set folder [makeDirectory run_adc_weights]
        if {$table ne ""} {
            makeFile $table adc_weights.dat $folder
        }
        set saved [array get ::env SIGNOFF_*]
        set ::env(SIGNOFF_DIR) $folder
        try {
            return [exec tclsh [file join $root scripts adc_weights.tcl] 2>@1]
        } finally {
            unset -nocomplain ::env(SIGNOFF_DIR)
            array set ::env $saved
            removeDirectory run_adc_weights
        }
    }

    proc figure {output name} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "no $name in: $output"
        }
        return $value
    }

    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance}
    }

    # ARRAYS
    # Weights in units of the MSB array, plate by plate: LSB bits, MSB bits, terminating unit,
    # offset capacitor. The table holds them as top-plate steps of 9.28 mV per unit.
    proc ideal {} {
        set units {}
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend units [expr {(1 << $bit)/64.0}]
        }
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend units [expr {double(1 << $bit)}]
        }
        lappend units [expr {1/64.0}] 32.0
    }

    proc table {units} {
        set text ""
        set plate 0
        foreach unit $units {
            append text [format " %.10e  %.10e\n" $plate [expr {0.9/97.0*$unit}]]
            incr plate
        }
        return $text
    }

    proc changed {args} {
        set units [ideal]
        foreach {plate unit} $args {
            lset units $plate $unit
        }
        return $units
    }

    test adc_weights-1 {an ideal array has no error and the range of the transfer} -body {
        set output [run [table [ideal]]]
        list [near [figure $output dnl_lsb] 0 1e-4] [near [figure $output inl_pct_fs] 0 1e-5] \
            [figure $output first_transition_v] [figure $output last_transition_v] \
            [near [figure $output gain_error_pct] 0 1e-4]
    } -result {1 1 0.450220 1.349780 1}

    test adc_weights-2 {bit 3 at twice its weight widens code 7 and folds code 15} -body {
        set output [run [table [changed 3 [expr {16/64.0}]]]]
        # Mean width over 4094 codes, with 8/64 more of a unit in the total.
        set width [expr {(63.96875 + 8/64.0)/4094}]
        set expected [expr {abs((16 - 23)/64.0/$width - 1)}]
        list [near [figure $output dnl_lsb] $expected 1e-4] [figure $output dnl_worst_code]
    } -result {1 15}

    test adc_weights-3 {bits 6 and 7 exchanged give -128 LSB at code 127} -body {
        set output [run [table [changed 6 2.0 7 1.0]]]
        list [figure $output dnl_lsb] [figure $output dnl_worst_code] [figure $output boundary_dnl_lsb]
    } -result {128.0000 127 -128.0000}

    test adc_weights-4 {a heavy MSB over a light bit 10 opens a wide code at mid-scale} -body {
        set output [run [table [changed 11 32.5 10 15.5]]]
        list [figure $output dnl_lsb] [figure $output dnl_worst_code] [figure $output boundary_dnl_lsb] \
            [expr {[figure $output inl_pct_fs] > 0.3}]
    } -result {64.0000 2047 64.0000 1}

    test adc_weights-5 {a light MSB over a heavy bit 10 folds the transfer back at mid-scale} -body {
        set output [run [table [changed 11 31.5 10 16.5]]]
        list [figure $output dnl_lsb] [figure $output dnl_worst_code] [figure $output boundary_dnl_lsb] \
            [expr {[figure $output inl_pct_fs] > 0.3}]
    } -result {64.0000 2047 -64.0000 1}

    test adc_weights-6 {a lone heavy MSB gives its closed-form step and half of it as integral error} -body {
        set output [run [table [changed 11 32.5]]]
        set expected [expr {(1/64.0 + 0.5)*4094/(63.96875 + 0.5) - 1}]
        # A step of h at mid-scale leaves h/2 from the fitted line.
        set integral [expr {100*0.25/64.5}]
        list [near [figure $output dnl_lsb] $expected 1e-4] [near [figure $output inl_pct_fs] $integral 0.005]
    } -result {1 1}

    test adc_weights-7 {an LSB side 1% heavy narrows every 64th code} -body {
        set units [ideal]
        foreach plate {0 1 2 3 4 5 12} {
            lset units $plate [expr {[lindex $units $plate]*1.01}]
        }
        set output [run [table $units]]
        set width [expr {(63 + 0.984375*1.01 - 1.01/64)/4094}]
        set expected [expr {(1 - 0.984375*1.01)/$width - 1}]
        list [near [figure $output boundary_dnl_lsb] $expected 1e-4] [figure $output dnl_worst_code]
    } -result {1 63}

    test adc_weights-8 {no table fails with a message} -body {
        run ""
    } -returnCodes error -match glob -result {*no weight table at*}

    test adc_weights-9 {a word in place of a step fails} -body {
        run [string map {9.2783505155e-03 garbled} [table [ideal]]]
    } -returnCodes error -match glob -result {*'garbled' is not a number*}

    test adc_weights-10 {a table cut short fails} -body {
        run [join [lrange [split [table [ideal]] \n] 0 12] \n]
    } -returnCodes error -match glob -result {*holds 13 plates, not 14*}

    test adc_weights-11 {plates out of order fail} -body {
        set lines [split [string trim [table [ideal]]] \n]
        run [join [concat [lrange $lines 1 1] [lrange $lines 0 0] [lrange $lines 2 end]] \n]
    } -returnCodes error -match glob -result {*plate 1 where plate 0 was due*}

    test adc_weights-12 {a plate that pulls the top plate down fails} -body {
        run [table [changed 9 -8.0]]
    } -returnCodes error -match glob -result {*plate 9 moves the top plate by -*}

    test adc_weights-13 {a nan step fails} -body {
        run [string map {9.2783505155e-03 nan} [table [ideal]]]
    } -returnCodes error -match glob -result {*'nan' is not a number*}
}
namespace delete adc_weights_test
