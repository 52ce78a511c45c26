# Phase margins of the tia_loop bench, from the loop-gain tables that its deck wrote.
source [file join [file dirname [info script]] loop.tcl]

# CASES
# The deck's cases: the amplifier with the host's 2 pF (n, z, p), with its switch open
# (nr, pr) and with the converter's array tracking beside 2 pF (an, az, ap), the follower at the
# 42 uA sum and at 4 x 2 and 4 x 20 uA (l, h). The array cases have a figure of their own and
# stay out of the overall worst, whose row names the host's load alone.
set amplifier_cases {n loaded z loaded p loaded nr released pr released}
set array_cases {an az ap}
set follower_cases {n z p l h}

# Each case prints crossover and phase_at_crossover under the names that meas gave them when
# the deck measured them, because signoff reads those lines as figures too.
proc case_margin {name} {
    lassign [demtra::loop::margin [file join $::env(SIGNOFF_DIR) $name.dat]] gain crossover phase margin
    puts [format "crossover = %e" $crossover]
    puts [format "phase_at_crossover = %e" $phase]
    puts [format "%s: gain %g dB, crossover %g MHz, phase margin %g deg" $name $gain [expr {$crossover/1e6}] $margin]
    return $margin
}

# MARGINS
set all {}
set loaded {}
set released {}
foreach {case load} $amplifier_cases {
    set margin [case_margin loop_$case]
    lappend all $margin
    lappend $load $margin
}
set array {}
foreach case $array_cases {
    lappend array [case_margin loop_$case]
}
set follower {}
foreach case $follower_cases {
    lappend follower [case_margin follower_$case]
}

puts [format "phase_margin_deg = %g" [demtra::loop::worst $all]]
puts [format "phase_margin_loaded_deg = %g" [demtra::loop::worst $loaded]]
puts [format "phase_margin_released_deg = %g" [demtra::loop::worst $released]]
puts [format "phase_margin_array_deg = %g" [demtra::loop::worst $array]]
puts [format "follower_phase_margin_deg = %g" [demtra::loop::worst $follower]]
