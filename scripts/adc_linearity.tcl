# Converter figures of the adc_linearity bench, from the record that its deck wrote.
source [file join [file dirname [info script]] fit.tcl]

namespace eval demtra::adc {
    variable lsb [expr {0.9/4096}]
    variable conversions_per_frame 2
}

# EDGES
# Times at which values cross level in the given direction, interpolated between samples.
proc demtra::adc::crossings {times values level direction} {
    set result {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set rising [expr {$previous_value < $level && $value >= $level}]
            set falling [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                lappend result [expr {$previous_time + ($level - $previous_value)*($time - $previous_time)/($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# CODE FROM ITS BITS
proc demtra::adc::code_at {times bit_columns time level} {
    set code 0
    set weight 1
    foreach bits $bit_columns {
        if {[demtra::fit::value_at $times $bits $time] > $level} {
            incr code $weight
        }
        set weight [expr {2*$weight}]
    }
    return $code
}

# FIGURES
# rows: time, level, vr, latch, sample, ready, x_code0 to x_code11, y_code0 to y_code11.
# Each frame converts the level held at its first sample fall into x_code and the one at its
# second into y_code, and both are read 1 us after ready falls. vr is judged 5 ns before every
# rising latch edge, against its value 200 ns before the sample fall that started the
# conversion, while the top plate still tracked it. The top-plate switch kicks vr as it opens,
# and the latch kicks both comparator inputs as it fires, so neither instant itself is used.
proc demtra::adc::figures {rows vdd} {
    variable lsb
    variable conversions_per_frame
    set columns [lrepeat 30 {}]
    foreach row $rows {
        for {set index 0} {$index < 30} {incr index} {
            lset columns $index end+1 [lindex $row $index]
        }
    }
    lassign $columns times levels vrs latches samples readies
    set x_bits [lrange $columns 6 17]
    set y_bits [lrange $columns 18 29]
    set half [expr {$vdd/2.0}]

    set holds [crossings $times $samples $half fall]
    set readies [crossings $times $readies $half fall]
    if {[llength $readies] == 0} {
        error "no ready pulse in the record"
    }
    if {[llength $holds] != $conversions_per_frame*[llength $readies]} {
        error "[llength $holds] sample falls for [llength $readies] ready pulses, not $conversions_per_frame each"
    }

    # CODES
    set held {}
    set codes {}
    foreach ready $readies frame_index [lsearch -all $readies *] {
        set read_time [expr {$ready + 1e-6}]
        if {$read_time > [lindex $times end]} {
            error "the record ends before the codes of the frame whose ready falls at $ready s can be read"
        }
        set first [lindex $holds [expr {$conversions_per_frame*$frame_index}]]
        set second [lindex $holds [expr {$conversions_per_frame*$frame_index + 1}]]
        if {$second > $ready} {
            error "the frame whose ready falls at $ready s has a sample after it"
        }
        lappend held [demtra::fit::value_at $times $levels $first] [demtra::fit::value_at $times $levels $second]
        lappend codes [code_at $times $x_bits $read_time $half] [code_at $times $y_bits $read_time $half]
    }

    # LINE
    # The middle of each code's step stands for the code, so an ideal converter leaves at most
    # half an LSB after the line.
    set middles [lmap code $codes {expr {$code + 0.5}}]
    lassign [demtra::fit::line $held $middles] gain offset
    if {$gain <= 0} {
        error "the codes fall as the level rises"
    }
    set residuals [lmap level $held middle $middles {expr {$middle - ($offset + $gain*$level)}}]
    set inl [expr {100.0*[demtra::fit::worst_abs $residuals]/4096}]
    set low [expr {-$offset/$gain}]
    set high [expr {(4096 - $offset)/$gain}]

    # REFERENCE AT EACH LATCH EDGE
    set edges [crossings $times $latches $half rise]
    set worst_vr 0.0
    set judged 0
    foreach hold $holds {
        set reference [demtra::fit::value_at $times $vrs [expr {$hold - 200e-9}]]
        foreach edge $edges {
            if {$edge <= $hold || $edge > $hold + 14e-6} continue
            set before [demtra::fit::value_at $times $vrs [expr {$edge - 5e-9}]]
            set worst_vr [expr {max($worst_vr, abs($before - $reference)/$lsb)}]
            incr judged
        }
    }
    if {$judged != 12*[llength $holds]} {
        error "$judged latch edges follow the [llength $holds] sample falls, not 12 each"
    }

    set result [dict create held $held codes $codes \
        inl_pct_fs $inl gain_codes_per_v $gain \
        range_low_v $low range_high_v $high \
        range_low_pct_fs [expr {100.0*abs($low - 0.45)/0.9}] \
        range_high_pct_fs [expr {100.0*abs($high - 1.35)/0.9}] \
        vr_error_lsb $worst_vr]
    return $result
}

# RUN AS THE BENCH'S POST SCRIPT
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "adc_linearity: $name is not set"
            exit 1
        }
    }
    if {[catch {
        set rows [demtra::fit::read_table [file join $::env(SIGNOFF_DIR) adc_linearity.dat] 30]
        set result [demtra::adc::figures $rows $::env(SIGNOFF_VDD)]
    } message]} {
        puts stderr "adc_linearity: $message"
        exit 1
    }
    foreach level [dict get $result held] code [dict get $result codes] {
        puts [format "level %.7f V: code %d, ideal %.2f" $level $code [expr {4096*($level - 0.45)/0.9}]]
    }
    foreach {name form} {inl_pct_fs %.5f range_low_v %.6f range_high_v %.6f range_low_pct_fs %.4f
            range_high_pct_fs %.4f vr_error_lsb %.4f} {
        puts [format "$name = $form" [dict get $result $name]]
    }
}
