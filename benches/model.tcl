set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts model_fit.tcl]

proc fail {message} {demtra::deck::stop model $message}
proc need {name} {demtra::deck::environment model $name}

# Waveform columns of wrdata: time and value for each vector.
proc columns {path count} {
    set rows [demtra::fit::read_table $path [expr {2*$count}]]
    set result [lrepeat [expr {$count + 1}] {}]
    foreach row $rows {
        lset result 0 [concat [lindex $result 0] [lindex $row 0]]
        for {set index 0} {$index < $count} {incr index} {
            lset result [expr {$index + 1}] [concat [lindex $result [expr {$index + 1}]] [lindex $row [expr {2*$index + 1}]]]
        }
    }
    return $result
}

set folder [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set vdd [need SIGNOFF_VDD]
if {![file readable [file join $root build demtra_model.osdi]]} {
    fail "build/demtra_model.osdi is missing (make model)"
}
file mkdir $folder
cd $folder

# TRANSISTOR RUNS
# The linearity_y, wakeup and axis_settle benches as they are, on this corner's netlist. The
# first two run side by side, because the wakeup run alone takes longer than the transfer,
# and the axis run follows them. Its four cores and the wakeup run's three together took some
# 7 GB for each corner, and with the converter's whole-IP benches beside them the machine ran
# out of memory. The x sweep of linearity_y is the linearity bench's, and the axis_settle
# script times its record.
file delete -force linearity_x.dat linearity_y.dat axis_settle.dat
if {[catch {
    set transistors [list $header $netlist]
    set logs [demtra::deck::run_together [list \
        transistor_transfer [demtra::deck::flatten [file join $root benches linearity_y.sp] $transistors $root] \
        transistor_wakeup [demtra::deck::flatten [file join $root benches wakeup.sp] $transistors $root]]]
    demtra::deck::run_together [list \
        transistor_axis [demtra::deck::flatten [file join $root benches axis_settle.sp] $transistors $root]]
    set wakeup [demtra::deck::figures [dict get $logs transistor_wakeup]]
    set axis [demtra::deck::figures [exec tclsh [file join $root scripts axis_settle.tcl] 2>@1]]
    lassign [demtra::fit::transfer linearity_x.dat x] xs transistor_ys
    lassign [demtra::fit::transfer linearity_y.dat y] ys transistor_y_outputs
} message]} {
    fail $message
}

# TRANSFER FITS
# ref is 0.9 V in both benches, so the offset is what the fit leaves beside it.
lassign [demtra::fit::polynomial $xs $transistor_ys 3] constant gain a2 a3
set offset [expr {$constant - 0.9}]
lassign [demtra::fit::polynomial $ys $transistor_y_outputs 3] constant_y gain_y a2_y a3_y
set offset_y [expr {$constant_y - 0.9}]

# WAKE-UP FIT
# The slowest case of the wakeup bench sets the lag, which then starts where that case's
# output stood at the edge and enters the same 0.1% band at the same time.
if {[catch {demtra::model::slowest_case $wakeup {x0 plus minus}} slowest]} {
    fail $slowest
}
set transistor_settle [expr {1e-6*[dict get $wakeup settle_${slowest}_us]}]
set off [dict get $wakeup out_${slowest}_start_v]
if {[catch {
    demtra::fit::lag_time_constant $off [dict get $wakeup out_${slowest}_v] $transistor_settle 0.001
} tau]} {
    fail $tau
}
set levels [dict get {x0 {2 2 2 2} plus {6 6 2 2} minus {2 2 6 6}} $slowest]

# AXIS FIT
# The same for the axis lag, on the slowest axis_settle case and in its band of 0.1% FS.
if {[catch {demtra::model::slowest_case $axis {down up diagonal} axis_settle} slowest_axis]} {
    fail $slowest_axis
}
if {![dict exists $axis full_scale_v] || ![demtra::model::finite [dict get $axis full_scale_v]]} {
    fail "the axis_settle bench gave no full scale"
}
set band [expr {0.001*[dict get $axis full_scale_v]}]
set transistor_axis_settle [expr {1e-6*[dict get $axis settle_${slowest_axis}_us]}]
if {[catch {
    demtra::fit::lag_time_constant_in_band [dict get $axis out_${slowest_axis}_start_v] \
        [dict get $axis out_${slowest_axis}_v] $transistor_axis_settle $band
} tau_axis]} {
    fail $tau_axis
}
set axis_levels [dict get {down {2 20 20 2} up {20 2 2 20} diagonal {2 20 2 2}} $slowest_axis]

# MODEL RUNS
set parameters [open model_parameters.spice w]
puts $parameters [format ".param gain=%.6e offset=%.6e a2=%.6e a3=%.6e tau=%.6e v_off=%.6e" \
    $gain $offset $a2 $a3 $tau $off]
puts $parameters [format ".param gain_y=%.6e offset_y=%.6e a2_y=%.6e a3_y=%.6e tau_axis=%.6e" \
    $gain_y $offset_y $a2_y $a3_y $tau_axis]
puts $parameters ".param sum_ua=42 x_from=-0.8 x_to=0.8 x_step=0.05 y_from=-0.8 y_to=0.8 y_step=0.05"
puts $parameters [format ".param level1=%s level2=%s level3=%s level4=%s" {*}$levels]
puts $parameters [format ".param axis_level1=%s axis_level2=%s axis_level3=%s axis_level4=%s" {*}$axis_levels]
close $parameters

file delete -force model_transfer.dat model_transfer_y.dat model_wakeup.dat model_axis.dat
if {[catch {
    set behaviour [list $header $netlist [file join $folder model_parameters.spice]]
    foreach deck {transfer transfer_y wakeup axis_settle} {
        demtra::deck::run model_$deck [demtra::deck::flatten [file join $root model $deck.sp] $behaviour $root]
    }
    set model_rows [demtra::fit::read_table model_transfer.dat 2]
    set model_y_rows [demtra::fit::read_table model_transfer_y.dat 2]
    lassign [columns model_wakeup.dat 2] times outputs power_on
    set edge [demtra::fit::rising_edge $times $power_on [expr {$vdd/2.0}]]
    set model_settle [demtra::fit::settle_time $times $outputs $edge [expr {$edge + 200e-6}] 0.001]
    lassign [columns model_axis.dat 2] times outputs axis_values
    set edge [demtra::fit::rising_edge $times $axis_values [expr {$vdd/2.0}]]
    set model_axis_settle [demtra::fit::settle_time_in_band $times $outputs $edge [expr {$edge + 40e-6}] $band]
} message]} {
    fail $message
}
set model_ys {}
foreach row $model_rows x $xs {
    if {abs([lindex $row 0] - $x) > 1e-6} {
        fail "the model ran at x = [lindex $row 0] where the transistors ran at $x"
    }
    lappend model_ys [lindex $row 1]
}
set model_y_outputs {}
foreach row $model_y_rows y $ys {
    if {abs([lindex $row 0] - $y) > 1e-6} {
        fail "the model ran at y = [lindex $row 0] where the transistors ran at $y"
    }
    lappend model_y_outputs [lindex $row 1]
}

# FIGURES
if {[catch {demtra::model::quadratic_pct_fs $xs $gain $a2} quadratic]} {
    fail $quadratic
}
puts [format "gain_v = %.6f" $gain]
puts [format "offset_v = %.5e" $offset]
puts [format "a2_v = %.5e" $a2]
puts [format "a3_v = %.5e" $a3]
puts [format "tau_us = %.4f" [expr {1e6*$tau}]]
puts [format "quadratic_pct_fs = %.5f" $quadratic]
puts [format "off_v = %.5f" $off]
puts [format "transistor_settle_us = %.3f" [expr {1e6*$transistor_settle}]]
puts [format "model_settle_us = %.3f" [expr {1e6*$model_settle}]]
puts [format "transistor_inl_pct_fs = %.5f" [demtra::fit::inl_pct_fs $xs $transistor_ys]]
puts [format "model_inl_pct_fs = %.5f" [demtra::fit::inl_pct_fs $xs $model_ys]]
puts [format "inl_difference_pct_fs = %.5f" [demtra::fit::inl_difference_pct_fs $xs $transistor_ys $model_ys]]
puts [format "gain_y_v = %.6f" $gain_y]
puts [format "offset_y_v = %.5e" $offset_y]
puts [format "a2_y_v = %.5e" $a2_y]
puts [format "a3_y_v = %.5e" $a3_y]
puts [format "tau_axis_us = %.4f" [expr {1e6*$tau_axis}]]
puts [format "transistor_axis_settle_us = %.3f" [expr {1e6*$transistor_axis_settle}]]
puts [format "model_axis_settle_us = %.3f" [expr {1e6*$model_axis_settle}]]
puts [format "transistor_y_inl_pct_fs = %.5f" [demtra::fit::inl_pct_fs $ys $transistor_y_outputs]]
puts [format "model_y_inl_pct_fs = %.5f" [demtra::fit::inl_pct_fs $ys $model_y_outputs]]
puts [format "y_inl_difference_pct_fs = %.5f" [demtra::fit::inl_difference_pct_fs $ys $transistor_y_outputs $model_y_outputs]]
