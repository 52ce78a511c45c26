# Gaze geometry of the scleral lens, and output errors turned into degrees of gaze.
package provide demtra::gaze 1.0

namespace eval demtra::gaze {
    # Geometry of "Smart Contact Lens Applied to Gaze Tracking" (Massin et al., IEEE Sensors
    # Journal, 2021), Section II-A and II-C: eye radius, source distance from the cornea apex,
    # photodiodes on a circle of 8 mm diameter at 45 degrees, gaze range.
    variable eye_radius_mm 13.1
    variable source_distance_mm 13.0
    variable circle_radius_mm 4.0
    variable range_deg 16.0
}

proc demtra::gaze::radians {degrees} {
    expr {$degrees*acos(-1)/180.0}
}

# PHOTODIODE POSITION
# Polar angle from the gaze axis and azimuth on the lens; gaze along +y, horizontal rotation
# theta about z. Result: x y z in mm, and the outward normal.
proc demtra::gaze::position {azimuth_deg theta_deg} {
    variable eye_radius_mm
    variable circle_radius_mm
    set polar [expr {asin($circle_radius_mm/$eye_radius_mm)}]
    set azimuth [radians $azimuth_deg]
    set lateral [expr {sin($polar)*cos($azimuth)}]
    set forward [expr {cos($polar)}]
    set vertical [expr {sin($polar)*sin($azimuth)}]
    set theta [radians $theta_deg]
    set normal [list \
        [expr {$lateral*cos($theta) + $forward*sin($theta)}] \
        [expr {-$lateral*sin($theta) + $forward*cos($theta)}] \
        $vertical]
    set point [lmap component $normal {expr {$eye_radius_mm*$component}}]
    return [list $point $normal]
}

# IRRADIANCE
# Eq. (5) of the same paper with the angles taken in three dimensions: a Lambertian source on
# the gaze axis facing the eye, inverse square of the distance, cosine of the incidence.
proc demtra::gaze::irradiance {azimuth_deg theta_deg} {
    variable eye_radius_mm
    variable source_distance_mm
    lassign [position $azimuth_deg $theta_deg] point normal
    set source [list 0.0 [expr {$eye_radius_mm + $source_distance_mm}] 0.0]
    set toward [lmap s $source p $point {expr {$s - $p}}]
    set distance [expr {sqrt([lindex $toward 0]**2 + [lindex $toward 1]**2 + [lindex $toward 2]**2)}]
    set emission [expr {[lindex $toward 1]/$distance}]
    set incidence 0.0
    foreach t $toward n $normal {
        set incidence [expr {$incidence + $t*$n/$distance}]
    }
    if {$emission <= 0 || $incidence <= 0} {
        error "photodiode at azimuth $azimuth_deg does not see the source at $theta_deg degrees"
    }
    return [expr {$emission*$incidence/($distance*$distance)}]
}

# NORMALIZED INPUT
# Photodiodes 1 and 2 on the side that gaze to +theta moves toward the source, 4 and 3 opposite
# them, so x = ((I1 - I4) + (I2 - I3)) / sum rises with theta.
proc demtra::gaze::normalized_input {theta_deg} {
    set currents [lmap azimuth {135 225 315 45} {irradiance $azimuth $theta_deg}]
    lassign $currents i1 i2 i3 i4
    expr {(($i1 - $i4) + ($i2 - $i3))/($i1 + $i2 + $i3 + $i4)}
}

# CALIBRATED GAZE
# Offset at 0 degrees and gain from the two ends of the range, as the start-up calibration of
# Section II-E does. transfer is a command prefix that maps x to the output.
proc demtra::gaze::calibrated {transfer theta_deg} {
    variable range_deg
    set zero [{*}$transfer [normalized_input 0.0]]
    set plus [{*}$transfer [normalized_input $range_deg]]
    set minus [{*}$transfer [normalized_input -$range_deg]]
    if {$plus == $minus} {
        error "the transfer gives one output at both ends of the range"
    }
    expr {2.0*$range_deg*([{*}$transfer [normalized_input $theta_deg]] - $zero)/($plus - $minus)}
}

# Largest difference over the range, in degrees, between the calibrated gaze through transfer
# and through a straight line, so the geometry's own bend cancels.
proc demtra::gaze::transfer_error_deg {transfer {steps 64}} {
    variable range_deg
    set worst 0.0
    for {set step 0} {$step <= $steps} {incr step} {
        set theta [expr {-$range_deg + 2.0*$range_deg*$step/$steps}]
        set error [expr {[calibrated $transfer $theta] - [calibrated demtra::gaze::straight $theta]}]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    return $worst
}

proc demtra::gaze::straight {x} {
    return $x
}

# DEGREES PER OUTPUT ERROR
# An output error of fraction f of full scale (2 G for x from -1 to +1) is 2 f in x, and the
# calibration maps the x span of the range onto twice the range.
proc demtra::gaze::degrees_per_fs {} {
    variable range_deg
    set span [expr {[normalized_input $range_deg] - [normalized_input -$range_deg]}]
    expr {2.0*2.0*$range_deg/$span}
}
