package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts gaze.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

proc bow {size x} {
    expr {$x + $size*$x*$x}
}

# GEOMETRY
test gaze-input-1 {looking straight ahead gives x = 0} -body {
    near [demtra::gaze::normalized_input 0.0] 0.0 1e-12
} -result 1

test gaze-input-2 {x is odd in the gaze angle and rises with it} -body {
    set plus [demtra::gaze::normalized_input 10.0]
    set minus [demtra::gaze::normalized_input -10.0]
    list [near $plus [expr {-$minus}] 1e-12] [expr {$plus > 0}] \
        [expr {[demtra::gaze::normalized_input 16.0] > $plus}]
} -result {1 1 1}

# A photodiode on the gaze axis, straight ahead, sees the source at 13 mm with both cosines 1.
test gaze-irradiance-1 {inverse square at the apex} -body {
    set saved $demtra::gaze::circle_radius_mm
    set demtra::gaze::circle_radius_mm 0.0
    set value [demtra::gaze::irradiance 45 0.0]
    set demtra::gaze::circle_radius_mm $saved
    near $value [expr {1.0/169.0}] 1e-12
} -result 1

test gaze-irradiance-2 {a photodiode turned away from the source fails} -body {
    demtra::gaze::irradiance 45 100.0
} -returnCodes error -match glob -result {*does not see the source*}

# CALIBRATED ERROR
test gaze-error-1 {a straight transfer adds no gaze error, whatever its gain} -body {
    proc scaled {x} {expr {0.9 + 0.41*$x}}
    near [demtra::gaze::transfer_error_deg scaled] 0.0 1e-9
} -result 1

# With x + a x^2, the calibrated gaze differs from the straight one by 16 a x^2 / x(16),
# which is largest at the end of the range: 16 a x(16).
test gaze-error-2 {a known bow gives its known error} -body {
    set x16 [demtra::gaze::normalized_input 16.0]
    near [demtra::gaze::transfer_error_deg {bow 0.01}] [expr {16.0*0.01*$x16}] 1e-9
} -result 1

test gaze-error-3 {the sign of the bow does not change its size} -body {
    near [demtra::gaze::transfer_error_deg {bow 0.01}] [demtra::gaze::transfer_error_deg {bow -0.01}] 1e-9
} -result 1

test gaze-error-4 {a flat transfer cannot be calibrated} -body {
    proc flat {x} {return 0.9}
    demtra::gaze::transfer_error_deg flat
} -returnCodes error -match glob -result {*one output at both ends*}

# DEGREES PER FULL SCALE
test gaze-scale-1 {full scale maps the x span of the range onto twice the range} -body {
    set span [expr {[demtra::gaze::normalized_input 16.0] - [demtra::gaze::normalized_input -16.0]}]
    near [expr {[demtra::gaze::degrees_per_fs]*$span/2.0}] 32.0 1e-9
} -result 1
