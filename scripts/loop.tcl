# Crossover and phase margin from a loop-gain table, found as ngspice's meas finds them.
package provide demtra::loop 1.0
source [file join [file dirname [info script]] fit.tcl]

namespace eval demtra::loop {
    namespace export crossing value_at margin worst
}

# FIRST CROSSING OF A LEVEL
# In either direction, interpolated linearly in frequency, like meas ac ... when.
proc demtra::loop::crossing {frequencies values level} {
    if {[llength $frequencies] != [llength $values] || [llength $values] < 2} {
        error "a crossing needs at least two points of equal count"
    }
    set above [expr {[lindex $values 0] >= $level}]
    set previous_frequency [lindex $frequencies 0]
    set previous_value [lindex $values 0]
    foreach frequency [lrange $frequencies 1 end] value [lrange $values 1 end] {
        if {($above && $value <= $level) || (!$above && $value >= $level)} {
            return [expr {$previous_frequency + ($level - $previous_value)*($frequency - $previous_frequency)/($value - $previous_value)}]
        }
        set previous_frequency $frequency
        set previous_value $value
    }
    error "the loop gain never crosses $level dB"
}

# VALUE AT A FREQUENCY
# Interpolated linearly in frequency, like meas ac ... find ... at.
proc demtra::loop::value_at {frequencies values at} {
    set previous_frequency {}
    foreach frequency $frequencies value $values {
        if {$previous_frequency ne "" && $previous_frequency <= $at && $frequency >= $at} {
            return [expr {$previous_value + ($at - $previous_frequency)*($value - $previous_value)/($frequency - $previous_frequency)}]
        }
        set previous_frequency $frequency
        set previous_value $value
    }
    error "no value at $at Hz"
}

# MARGIN OF ONE LOOP
# path: wrdata's table of gain in dB and continuous phase in degrees.
# Result: gain at the lowest frequency (dB), crossover (Hz), phase there and phase margin (deg).
proc demtra::loop::margin {path} {
    set frequencies {}
    set gains {}
    set phases {}
    foreach row [demtra::fit::read_table $path 4] {
        lassign $row frequency gain frequency_again phase
        if {$frequency != $frequency_again} {
            error "$path gives the frequencies $frequency and $frequency_again on one row"
        }
        lappend frequencies $frequency
        lappend gains $gain
        lappend phases $phase
    }
    # A loop probed with the wrong sign starts near 180 degrees and would read a margin of
    # some 260 degrees.
    set start_phase [lindex $phases 0]
    if {abs($start_phase) > 45.0} {
        error "$path starts at $start_phase degrees, more than 45 from 0, so the loop is probed with the wrong sign"
    }
    set crossover [crossing $frequencies $gains 0.0]
    set phase [value_at $frequencies $phases $crossover]
    return [list [lindex $gains 0] $crossover $phase [expr {180.0 + $phase}]]
}

# WORST MARGIN
proc demtra::loop::worst {margins} {
    if {[llength $margins] == 0} {
        error "no margins to pick a worst from"
    }
    return [tcl::mathfunc::min {*}$margins]
}
