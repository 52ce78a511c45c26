# Static linearity of the converter, from the bit weights that the adc_weights bench measured.
source [file join [file dirname [info script]] fit.tcl]

namespace eval demtra::weights {
    variable plates 14
    variable reference 0.9
}

# WEIGHT TABLE
# One row per plate, 0 to 13 in order: the plate index and the top-plate step in volts.
proc demtra::weights::read {path} {
    variable plates
    if {![file readable $path]} {
        error "no weight table at $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set weights {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 2} {
            error "$path line $number: expected a plate and a step, got '[string trim $line]'"
        }
        lassign $row plate step
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        if {$plate != round($plate)} {
            error "$path line $number: '$plate' is not a plate"
        }
        set plate [expr {round($plate)}]
        if {$plate != [llength $weights]} {
            error "$path line $number: plate $plate where plate [llength $weights] was due"
        }
        if {$step <= 0} {
            error "$path line $number: plate $plate moves the top plate by $step V, not upwards"
        }
        lappend weights [expr {double($step)}]
    }
    if {[llength $weights] != $plates} {
        error "$path holds [llength $weights] plates, not $plates"
    }
    return $weights
}

# TRANSITIONS
# Code D is kept when vin > vr (sum of the set bits' weights + offset capacitor)/(sampled weights),
# with bit j on plate j, the terminating unit (12) at avss and the offset capacitor (13) at vr.
proc demtra::weights::transitions {weights} {
    variable reference
    set sampled 0.0
    foreach weight [lrange $weights 0 12] {
        set sampled [expr {$sampled + $weight}]
    }
    set offset [lindex $weights 13]
    set levels {}
    for {set code 1} {$code < 4096} {incr code} {
        set sum $offset
        for {set bit 0} {$bit < 12} {incr bit} {
            if {($code >> $bit) & 1} {
                set sum [expr {$sum + [lindex $weights $bit]}]
            }
        }
        lappend levels [expr {$reference*$sum/$sampled}]
    }
    return $levels
}

# DIFFERENTIAL ERROR
# Code widths against the mean width from the first to the last transition. Entry i is the
# width of code i + 1.
proc demtra::weights::dnl {levels} {
    set count [llength $levels]
    set width [expr {([lindex $levels end] - [lindex $levels 0])/($count - 1)}]
    if {$width <= 0} {
        error "the last transition is not above the first"
    }
    set errors {}
    for {set index 1} {$index < $count} {incr index} {
        lappend errors [expr {([lindex $levels $index] - [lindex $levels [expr {$index - 1}]])/$width - 1.0}]
    }
    return [list $width $errors]
}

proc demtra::weights::figures {weights} {
    variable reference
    set levels [transitions $weights]
    lassign [dnl $levels] width errors

    set worst 0.0
    set worst_code 0
    set boundary 0.0
    set code 0
    foreach error $errors {
        incr code
        # Repeated codes tie to rounding, so the lowest of them is named.
        if {abs($error) > $worst + 1e-6} {
            set worst [expr {abs($error)}]
            set worst_code $code
        }
        if {($code + 1) % 64 == 0 && abs($error) > abs($boundary)} {
            set boundary $error
        }
    }

    # INTEGRAL ERROR
    set codes {}
    for {set code 1} {$code < 4096} {incr code} {
        lappend codes $code
    }
    lassign [demtra::fit::line $codes $levels] slope intercept
    set residuals [lmap code $codes level $levels {expr {$level - ($intercept + $slope*$code)}}]
    set inl [demtra::fit::worst_abs $residuals]
    set ideal [expr {$reference/4096.0}]

    return [list \
        dnl_lsb [format %.4f $worst] \
        dnl_worst_code $worst_code \
        boundary_dnl_lsb [format %.4f $boundary] \
        inl_lsb [format %.4f [expr {$inl/$slope}]] \
        inl_pct_fs [format %.5f [expr {100.0*$inl/(4096.0*$slope)}]] \
        gain_error_pct [format %.4f [expr {100.0*($slope/$ideal - 1.0)}]] \
        first_transition_v [format %.6f [lindex $levels 0]] \
        last_transition_v [format %.6f [lindex $levels end]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {demtra::weights::figures [demtra::weights::read [file join $::env(SIGNOFF_DIR) adc_weights.dat]]} figures]} {
        puts stderr "adc_weights: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
