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
# The linearity and wakeup benches as they are, on this corner's netlist.
file delete -force linearity.dat
if {[catch {
    set transistors [list $header $netlist]
    demtra::deck::run transistor_transfer [demtra::deck::flatten [file join $root benches linearity.sp] $transistors $root]
    set wakeup [demtra::deck::figures [demtra::deck::run transistor_wakeup \
        [demtra::deck::flatten [file join $root benches wakeup.sp] $transistors $root]]]
    set rows [demtra::fit::read_table linearity.dat 2]
} message]} {
    fail $message
}
if {[llength $rows] != 33} {
    fail "linearity.dat holds [llength $rows] points, not the 33 of x = -0.8 to +0.8"
}
set xs {}
set transistor_ys {}
foreach row $rows {
    lappend xs [lindex $row 0]
    lappend transistor_ys [lindex $row 1]
}

# TRANSFER FIT
# ref is 0.9 V in both benches, so the offset is what the fit leaves beside it.
lassign [demtra::fit::polynomial $xs $transistor_ys 3] constant gain a2 a3
set offset [expr {$constant - 0.9}]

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

# MODEL RUNS
set parameters [open model_parameters.spice w]
puts $parameters [format ".param gain=%.6e offset=%.6e a2=%.6e a3=%.6e tau=%.6e v_off=%.6e" \
    $gain $offset $a2 $a3 $tau $off]
puts $parameters ".param sum_ua=42 x_from=-0.8 x_to=0.8 x_step=0.05"
puts $parameters [format ".param level1=%s level2=%s level3=%s level4=%s" {*}$levels]
close $parameters

file delete -force model_transfer.dat model_wakeup.dat
if {[catch {
    set behaviour [list $header $netlist [file join $folder model_parameters.spice]]
    demtra::deck::run model_transfer [demtra::deck::flatten [file join $root model transfer.sp] $behaviour $root]
    demtra::deck::run model_wakeup [demtra::deck::flatten [file join $root model wakeup.sp] $behaviour $root]
    set model_rows [demtra::fit::read_table model_transfer.dat 2]
    lassign [columns model_wakeup.dat 2] times outputs power_on
    set edge [demtra::fit::rising_edge $times $power_on [expr {$vdd/2.0}]]
    set model_settle [demtra::fit::settle_time $times $outputs $edge [expr {$edge + 200e-6}] 0.001]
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
