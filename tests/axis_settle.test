package require tcltest 2.5
namespace import ::tcltest::*

namespace eval axis_settle_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Runs the bench's post script on a record written here, at the given supply.
    proc run {record {vdd 1.8}} {
        variable root
        set folder [makeDirectory run_axis_settle]
        if {$record ne ""} {
            makeFile $record axis_settle.dat $folder
        }
        set saved [array get ::env SIGNOFF_*]
        set ::env(SIGNOFF_DIR) $folder
        if {$vdd ne ""} {
            set ::env(SIGNOFF_VDD) $vdd
        }
        try {
            return [exec tclsh [file join $root scripts axis_settle.tcl] 2>@1]
        } finally {
            unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
            array set ::env $saved
            removeDirectory run_axis_settle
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

    # RECORD
    # Samples every 50 ns to 43 us, axis from 0 to 1.8 V between 2.00 and 2.10 us, so its
    # half-supply edge is the sample at 2.05 us. Each case is a first-order step at the edge, given as
    # {start final tau}. The defaults put the y outputs at 0.9 V -+ 0.45 V x 9/11, so full
    # scale is 0.9 V and the band 0.9 mV.
    variable edge 2.05e-6
    proc record {down up diagonal far {axis_high 1.8}} {
        variable edge
        set text ""
        for {set step 0} {$step <= 860} {incr step} {
            set time [expr {$step*50e-9}]
            set axis [expr {$step <= 40 ? 0.0 : ($step == 41 ? $axis_high/2.0 : $axis_high)}]
            set row {}
            foreach case [list $down $up $diagonal $far] {
                lassign $case start final tau
                set value [expr {$time < $edge ? $start : $final + ($start - $final)*exp(-($time - $edge)/$tau)}]
                lappend row [format %.6e $time] [format %.9e $value]
            }
            lappend row [format %.6e $time] [format %.6e $axis]
            append text " [join $row { }]\n"
        }
        return $text
    }

    variable low [expr {0.9 - 0.45*9.0/11.0}]
    variable high [expr {0.9 + 0.45*9.0/11.0}]
    proc cases {down up diagonal far} {
        variable low
        variable high
        list [list 0.9 $low $down] [list 0.9 $high $up] [list 1.21 0.59 $diagonal] [list 0.59 1.21 $far]
    }

    proc expected {start final tau} {
        format %.3f [expr {1e6*$tau*log(abs($final - $start)/0.0009)}]
    }

    test axis_settle-1 {known lags give their known times, full scale and values} -body {
        variable low
        variable high
        set output [run [record {*}[cases 2e-6 2.2e-6 1.8e-6 1.9e-6]]]
        list [figures $output {full_scale_v out_down_start_v out_up_v out_diagonal_v out_far_v}] \
            [expr {abs([lindex [figures $output settle_down_us] 0] - [expected 0.9 $low 2e-6]) < 0.01}] \
            [expr {abs([lindex [figures $output settle_up_us] 0] - [expected 0.9 $high 2.2e-6]) < 0.01}] \
            [expr {abs([lindex [figures $output settle_diagonal_us] 0] - [expected 1.21 0.59 1.8e-6]) < 0.01}] \
            [expr {abs([lindex [figures $output settle_far_us] 0] - [expected 0.59 1.21 1.9e-6]) < 0.01}] \
            [expr {[lindex [figures $output settle_us] 0] == [lindex [figures $output settle_up_us] 0]}]
    } -result {{0.900000 0.900000 1.268182 0.590000 1.210000} 1 1 1 1 1}

    test axis_settle-2 {the slowest case is the worst wherever it stands} -body {
        lmap taus {{2.6e-6 2e-6 1.8e-6 1.9e-6} {2e-6 1.8e-6 2.6e-6 1.9e-6} {2e-6 1.8e-6 1.9e-6 2.6e-6}} {
            set output [run [record {*}[cases {*}$taus]]]
            set slowest [lindex {down up diagonal far} [lsearch $taus 2.6e-6]]
            expr {[lindex [figures $output settle_us] 0] == [lindex [figures $output settle_${slowest}_us] 0]}
        }
    } -result {1 1 1}

    # The first slot holds the up case and the second the down case, swapped.
    test axis_settle-3 {a y phase whose up case ends below its down case fails} -body {
        variable low
        variable high
        run [record [list 0.9 $high 2e-6] [list 0.9 $low 2e-6] {1.21 0.59 2e-6} {0.59 1.21 2e-6}]
    } -returnCodes error -match glob -result {*so the y phase is reversed*}

    test axis_settle-4 {a tail still moving at the end of the record fails} -body {
        run [record {*}[cases 2e-6 6e-6 2e-6 2e-6]]
    } -returnCodes error -match glob -result {out_up still moves by*over the last 10 us*}

    test axis_settle-5 {an axis that never rises fails} -body {
        run [record {*}[cases 2e-6 2e-6 2e-6 2e-6] 0.0]
    } -returnCodes error -match glob -result {*no rising crossing*}

    test axis_settle-6 {a missing record fails} -body {
        run ""
    } -returnCodes error -match glob -result {*no table at*}

    test axis_settle-7 {a record without the supply fails} -body {
        run [record {*}[cases 2e-6 2e-6 2e-6 2e-6]] ""
    } -returnCodes error -match glob -result {*SIGNOFF_VDD is not set*}

    test axis_settle-8 {a garbled value fails} -body {
        set text [record {*}[cases 2e-6 2e-6 2e-6 2e-6]]
        run [regsub {(\n \S+ )\S+} $text {\1 0.9OO}]
    } -returnCodes error -match glob -result {*is not a number*}

    test axis_settle-9 {two times on one row fail} -body {
        set text [record {*}[cases 2e-6 2e-6 2e-6 2e-6]]
        run [regsub {(\n \S+ \S+ )\S+} $text {\1 9.9e-06}]
    } -returnCodes error -match glob -result {*on one row*}

    test axis_settle-10 {a record that ends early fails} -body {
        set text [record {*}[cases 2e-6 2e-6 2e-6 2e-6]]
        run [join [lrange [split $text \n] 0 700] \n]
    } -returnCodes error -match glob -result {*does not reach*}
}
