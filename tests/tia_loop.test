package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop.tcl]

proc loop_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Rows as wrdata writes gain_db and phase_deg: frequency, gain, frequency, phase.
proc loop_rows {frequencies gains phases} {
    set text ""
    foreach frequency $frequencies gain $gains phase $phases {
        append text [format " %.10e  %.10e  %.10e  %.10e\n" $frequency $gain $frequency $phase]
    }
    return $text
}

# Straight pieces in frequency, so that linear interpolation is exact: 60 dB at 10 Hz,
# +6 dB at half the crossover and -12 dB at twice it, which crosses 0 dB exactly at the
# crossover. The phase is 10 degrees above 180 - margin at half the crossover and 20 below
# at twice it, so it is exactly -(180 - margin) there.
proc loop_table {crossover margin} {
    set phase [expr {$margin - 180.0}]
    loop_rows [list 10.0 [expr {$crossover/2}] [expr {2*$crossover}] 1e9] \
        {60.0 6.0 -12.0 -40.0} \
        [list -1.0 [expr {$phase + 10}] [expr {$phase - 20}] -250.0]
}

# Two real poles, 1 kHz and 1 MHz, under a gain of 1000, sampled at 40 points a decade as
# the deck's ac runs are.
proc two_pole_table {} {
    set frequencies {}
    set gains {}
    set phases {}
    for {set index 0} {$index <= 320} {incr index} {
        set frequency [expr {10.0*10**($index/40.0)}]
        lappend frequencies $frequency
        lappend gains [expr {60.0 - 10*log10(1 + ($frequency/1e3)**2) - 10*log10(1 + ($frequency/1e6)**2)}]
        lappend phases [expr {-180.0/acos(-1)*(atan($frequency/1e3) + atan($frequency/1e6))}]
    }
    loop_rows $frequencies $gains $phases
}

proc loop_folder {tables} {
    set folder [makeDirectory run_tia_loop]
    foreach {name text} $tables {
        makeFile $text $name.dat $folder
    }
    return $folder
}

proc loop_run {tables} {
    global root
    set folder [loop_folder $tables]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec tclsh [file join $root scripts tia_loop.tcl] 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        if {$saved ne ""} { array set ::env $saved }
        removeDirectory run_tia_loop
    }
}

proc loop_figures {output} {
    set values {}
    foreach name {phase_margin_deg phase_margin_loaded_deg phase_margin_released_deg phase_margin_array_deg follower_phase_margin_deg} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "no $name in: $output"
        }
        lappend values $value
    }
    return $values
}

# Every case of the deck, with its margin in degrees.
proc loop_cases {margins} {
    set tables {}
    foreach {name margin} $margins {
        lappend tables $name [loop_table 1.5e6 $margin]
    }
    return $tables
}

set every_case {
    loop_n 74 loop_z 80 loop_p 77 loop_nr 83 loop_pr 85 loop_an 72 loop_az 76 loop_ap 70
    follower_n 79 follower_z 80 follower_p 81 follower_l 82 follower_h 78
}

# CROSSING AND VALUE
test loop-crossing-1 {a falling line crosses where it should} -body {
    demtra::loop::crossing {1e5 1e6 2e6} {20.0 10.0 -10.0} 0.0
} -result 1500000.0

test loop-crossing-2 {the first crossing is taken, rising or falling} -body {
    list [demtra::loop::crossing {1 2 3 4} {-1.0 1.0 -1.0 1.0} 0.0] \
        [demtra::loop::crossing {1 2 3 4} {1.0 3.0 -1.0 1.0} 0.0]
} -result {1.5 2.75}

test loop-crossing-3 {a loop gain that stays above 0 dB fails} -body {
    demtra::loop::crossing {1e5 1e6 2e6} {20.0 10.0 5.0} 0.0
} -returnCodes error -match glob -result {*never crosses*}

test loop-value-1 {the value between two points is interpolated} -body {
    demtra::loop::value_at {1e5 1e6 2e6} {-90.0 -100.0 -120.0} 1.5e6
} -result -110.0

test loop-value-2 {a frequency outside the table fails} -body {
    demtra::loop::value_at {1e5 1e6 2e6} {-90.0 -100.0 -120.0} 3e6
} -returnCodes error -match glob -result {no value at*}

# MARGIN OF ONE TABLE
set scratch [makeDirectory loop_tables]

test loop-margin-1 {a table of known crossover and margin} -body {
    set path [makeFile [loop_table 1.5e6 70.0] known.dat $scratch]
    lassign [demtra::loop::margin $path] gain crossover phase margin
    list [loop_near $gain 60.0 1e-9] [loop_near $crossover 1.5e6 1e-3] [loop_near $phase -110.0 1e-9] \
        [loop_near $margin 70.0 1e-9]
} -result {1 1 1 1}

# |T| = 1 at f = 1 MHz sqrt(0.618034) = 786.15 kHz, where the phase is
# -(atan(786.15) + atan(0.78615)), so the margin is 51.89 degrees.
test loop-margin-2 {two poles give their computed crossover and margin} -body {
    set path [makeFile [two_pole_table] poles.dat $scratch]
    lassign [demtra::loop::margin $path] gain crossover phase margin
    set expected_crossover [expr {1e6*sqrt((sqrt(5.0) - 1)/2)}]
    set expected_margin [expr {180.0 - 180.0/acos(-1)*(atan($expected_crossover/1e3) + atan($expected_crossover/1e6))}]
    list [loop_near $gain 60.0 1e-3] [loop_near $crossover $expected_crossover [expr {0.001*$expected_crossover}]] \
        [loop_near $margin $expected_margin 0.01]
} -result {1 1 1}

test loop-margin-3 {frequencies that disagree on a row fail} -body {
    set text [loop_table 1.5e6 70.0]
    set path [makeFile [regsub {^( \S+  \S+  )\S+} $text {\1 2.0e+01}] disagree.dat $scratch]
    demtra::loop::margin $path
} -returnCodes error -match glob -result {*on one row}

test loop-margin-4 {a garbled table fails} -body {
    set path [makeFile [string map {-1.2000000000e+01 -1.2O00000000e+01} [loop_table 1.5e6 70.0]] garbled.dat $scratch]
    demtra::loop::margin $path
} -returnCodes error -match glob -result {*is not a number}

# The table of loop-margin-1 with 180 degrees added to every phase, as a loop probed with
# the wrong sign gives: the margin would read 250 degrees.
test loop-margin-5 {a sign-flipped loop fails} -body {
    set rows {}
    foreach line [split [string trim [loop_table 1.5e6 70.0]] \n] {
        lassign $line frequency gain frequency_again phase
        lappend rows [format " %.10e  %.10e  %.10e  %.10e" $frequency $gain $frequency_again [expr {$phase + 180.0}]]
    }
    set path [makeFile [join $rows \n]\n flipped.dat $scratch]
    demtra::loop::margin $path
} -returnCodes error -match glob -result {*wrong sign}

test loop-margin-6 {a start 40 degrees from 0 still passes} -body {
    set rows {}
    foreach line [split [string trim [loop_table 1.5e6 70.0]] \n] {
        lassign $line frequency gain frequency_again phase
        if {$frequency == 10.0} {
            set phase -40.0
        }
        lappend rows [format " %.10e  %.10e  %.10e  %.10e" $frequency $gain $frequency_again $phase]
    }
    set path [makeFile [join $rows \n]\n late.dat $scratch]
    lindex [demtra::loop::margin $path] 3
} -result 70.0

removeDirectory loop_tables

# WORST MARGIN
test loop-worst-1 {the smallest margin in either order} -body {
    list [demtra::loop::worst {74.4 83.3}] [demtra::loop::worst {83.3 74.4}] \
        [demtra::loop::worst {80 -5 70}]
} -result {74.4 74.4 -5}

test loop-worst-2 {no margins fail} -body {
    demtra::loop::worst {}
} -returnCodes error -match glob -result {no margins*}

# TIA_LOOP SCRIPT
test tia_loop-1 {the worst of every group, from known tables} -body {
    loop_figures [loop_run [loop_cases $every_case]]
} -result {74 74 83 70 78}

test tia_loop-2 {the same worsts with every group in the other order} -body {
    loop_figures [loop_run [loop_cases {
        loop_n 77 loop_z 80 loop_p 74 loop_nr 85 loop_pr 83 loop_an 70 loop_az 76 loop_ap 72
        follower_n 81 follower_z 80 follower_p 79 follower_l 78 follower_h 82
    }]]
} -result {74 74 83 70 78}

test tia_loop-3 {a released case can set the overall worst} -body {
    loop_figures [loop_run [loop_cases [dict replace $every_case loop_pr 61.5]]]
} -result {61.5 74 61.5 70 78}

test tia_loop-4 {each case prints its own line} -body {
    set output [loop_run [loop_cases $every_case]]
    list [regexp -line {^loop_nr: gain 60 dB, crossover 1.5 MHz, phase margin 83 deg$} $output] \
        [llength [regexp -all -inline -line {^crossover = 1.500000e\+06$} $output]]
} -result {1 13}

test tia_loop-5 {a missing case fails} -body {
    loop_run [loop_cases [dict remove $every_case follower_h]]
} -returnCodes error -match glob -result {*no table at*follower_h.dat*}

# An array case below the host's cases sets its own figure and leaves the overall worst.
test tia_loop-7 {an array case does not enter the overall worst} -body {
    loop_figures [loop_run [loop_cases [dict replace $every_case loop_az 50]]]
} -result {74 74 83 50 78}

test tia_loop-8 {a missing array case fails} -body {
    loop_run [loop_cases [dict remove $every_case loop_ap]]
} -returnCodes error -match glob -result {*no table at*loop_ap.dat*}

test tia_loop-6 {a case whose loop never crosses 0 dB fails} -body {
    set tables [loop_cases $every_case]
    dict set tables loop_z [loop_rows {10 1e6 1e9} {60.0 30.0 5.0} {0.0 -90.0 -120.0}]
    loop_run $tables
} -returnCodes error -match glob -result {*never crosses*}
