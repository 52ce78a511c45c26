package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts adc_linearity.tcl]

namespace eval adc_linearity_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # RECORD
    # Frames of 40 us at 100 ns steps: sample falls at 10 and 25 us into a frame, latch pulses
    # high for 200 ns from 11.5 us and from 26.5 us, once a microsecond, twelve times each, and
    # ready is high from 38 to 39 us. The level is each frame's x level up to 20 us and its
    # y level after. transfer turns a level into a code, and vr a time into the reference.
    proc record {levels transfer {vr {apply {{time} {expr {0.9}}}}} {vdd 1.8}} {
        set rows {}
        set frames [expr {[llength $levels]/2}]
        set codes [lmap level $levels {{*}$transfer $level}]
        for {set step 0} {$step <= $frames*400 + 20} {incr step} {
            set time [expr {$step*100e-9}]
            set frame [expr {min($step/400, $frames - 1)}]
            set local [expr {$step - 400*($step/400)}]
            if {$step >= $frames*400} {
                set local 399
            }
            set level [lindex $levels [expr {2*$frame + ($local >= 200)}]]
            set sample [expr {($local >= 70 && $local < 100) || ($local >= 220 && $local < 250) ? $vdd : 0.0}]
            set latch 0.0
            foreach start {115 265} {
                if {$local >= $start && $local < $start + 120 && ($local - $start) % 10 < 2} {
                    set latch $vdd
                }
            }
            set ready [expr {$step < $frames*400 && $local >= 380 && $local < 390 ? $vdd : 0.0}]
            # codes load when ready rises
            set loaded [expr {$local >= 380 || $step >= $frames*400 ? $frame : $frame - 1}]
            set x_code [expr {$loaded < 0 ? 0 : [lindex $codes [expr {2*$loaded}]]}]
            set y_code [expr {$loaded < 0 ? 0 : [lindex $codes [expr {2*$loaded + 1}]]}]
            set row [list [format %.6e $time] $level [{*}$vr $time] $latch $sample $ready]
            for {set bit 0} {$bit < 12} {incr bit} {
                lappend row [expr {($x_code >> $bit) & 1 ? $vdd : 0.0}]
            }
            for {set bit 0} {$bit < 12} {incr bit} {
                lappend row [expr {($y_code >> $bit) & 1 ? $vdd : 0.0}]
            }
            lappend rows $row
        }
        return $rows
    }

    proc ideal {level} {
        expr {max(0, min(4095, int(floor(4096*($level - 0.45)/0.9))))}
    }

    proc level_of {code} {
        expr {0.45 + $code*0.9/4096}
    }

    variable levels [lmap code {20.5 4075.5 1023.3 1024.7 2047.4 2048.6} {level_of $code}]

    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance}
    }

    test adc_linearity-1 {an ideal converter leaves at most half an LSB and its range} -body {
        variable levels
        set result [demtra::adc::figures [record $levels ideal] 1.8]
        list [dict get $result codes] [expr {[dict get $result inl_pct_fs] <= 100*0.5/4096}] \
            [expr {[dict get $result range_low_pct_fs] < 0.01}] [expr {[dict get $result range_high_pct_fs] < 0.01}] \
            [dict get $result vr_error_lsb]
    } -result {{20 4075 1023 1024 2047 2048} 1 1 1 0.0}

    # Codes 1% high in gain about mid-scale: the line takes the gain, and the range ends move
    # by 0.5% of full scale each.
    test adc_linearity-2 {a gain error moves both ends of the range and not the linearity} -body {
        variable levels
        set result [demtra::adc::figures [record $levels {apply {{level} {
            expr {int(floor(2048 + 1.01*(4096*($level - 0.45)/0.9 - 2048)))}}}}] 1.8]
        list [near [dict get $result range_low_pct_fs] 0.495 0.02] [near [dict get $result range_high_pct_fs] 0.495 0.02] \
            [expr {[dict get $result inl_pct_fs] <= 100*0.6/4096}]
    } -result {1 1 1}

    # A step of 8 codes from code 2048 on is a bow that no line takes.
    test adc_linearity-3 {a missing-code step shows in the linearity} -body {
        variable levels
        set result [demtra::adc::figures [record $levels {apply {{level} {
            set code [expr {int(floor(4096*($level - 0.45)/0.9))}]
            expr {$code >= 2048 ? $code + 8 : $code}}}}] 1.8]
        expr {[dict get $result inl_pct_fs] > 100*2.0/4096}
    } -result 1

    # vr dips by 0.5 LSB for 250 ns about each latch edge, and not at the sample falls.
    test adc_linearity-4 {vr away from its reference at the latch edges} -body {
        variable levels
        set dip {apply {{time} {
            set local [expr {fmod($time, 40e-6)}]
            expr {$local > 11.35e-6 && fmod($local - 11.35e-6, 1e-6) < 0.25e-6 ? 0.9 - 0.5*0.9/4096 : 0.9}}}}
        set result [demtra::adc::figures [record $levels ideal $dip] 1.8]
        near [dict get $result vr_error_lsb] 0.5 1e-6
    } -result 1

    test adc_linearity-5 {a record without ready fails} -body {
        variable levels
        set rows [lmap row [record $levels ideal] {lreplace $row 5 5 0.0}]
        demtra::adc::figures $rows 1.8
    } -returnCodes error -match glob -result {no ready pulse*}

    test adc_linearity-6 {a frame with one sample fails} -body {
        variable levels
        set rows {}
        foreach row [record $levels ideal] {
            set local [expr {round([lindex $row 0]/100e-9) % 400}]
            if {$local >= 220 && $local < 250} {
                lset row 4 0.0
            }
            lappend rows $row
        }
        demtra::adc::figures $rows 1.8
    } -returnCodes error -match glob -result {*not 2 each}

    test adc_linearity-7 {a missing latch edge fails} -body {
        variable levels
        set rows {}
        foreach row [record $levels ideal] {
            if {abs([lindex $row 0] - 11.5e-6) < 1e-9 || abs([lindex $row 0] - 11.6e-6) < 1e-9} {
                lset row 3 0.0
            }
            lappend rows $row
        }
        demtra::adc::figures $rows 1.8
    } -returnCodes error -match glob -result {*not 12 each}

    test adc_linearity-8 {a record that ends before the last codes can be read fails} -body {
        variable levels
        set rows [record $levels ideal]
        demtra::adc::figures [lrange $rows 0 end-30] 1.8
    } -returnCodes error -match glob -result {*ends before the codes*}

    test adc_linearity-9 {the post script fails on a garbled table} -body {
        variable root
        variable levels
        set folder [makeDirectory run_adc_linearity]
        set text [join [lmap row [record $levels ideal] {join $row " "}] \n]
        makeFile [string map {" 0.9 " " 0.9O "} $text] adc_linearity.dat $folder
        set saved [array get ::env SIGNOFF_*]
        set ::env(SIGNOFF_DIR) $folder
        set ::env(SIGNOFF_VDD) 1.8
        try {
            exec tclsh [file join $root scripts adc_linearity.tcl] 2>@1
        } finally {
            unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
            array set ::env $saved
            removeDirectory run_adc_linearity
        }
    } -returnCodes error -match glob -result {*is not a number*}

    test adc_linearity-10 {the post script prints its figures from a clean table} -body {
        variable root
        variable levels
        set folder [makeDirectory run_adc_linearity]
        makeFile [join [lmap row [record $levels ideal] {join $row " "}] \n] adc_linearity.dat $folder
        set saved [array get ::env SIGNOFF_*]
        set ::env(SIGNOFF_DIR) $folder
        set ::env(SIGNOFF_VDD) 1.8
        try {
            set output [exec tclsh [file join $root scripts adc_linearity.tcl] 2>@1]
        } finally {
            unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
            array set ::env $saved
            removeDirectory run_adc_linearity
        }
        list [regexp -line {^vr_error_lsb = 0.0000$} $output] [regexp -line {^level 0.4545044 V: code 20, ideal 20.50$} $output]
    } -result {1 1}
}
