# Sequencer bench: the reset test in Icarus, then benches/sequencer.sp in ngspice and its checks.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sequencer.tcl]
source [file join $root scripts deck.tcl]

proc fail {message} {demtra::deck::stop sequencer $message}
proc need {name} {demtra::deck::environment sequencer $name}

set folder [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set kit_cells [need SIGNOFF_NETLIST]
foreach path [list $header $kit_cells [file join $root build demtra_logic.vvp] \
        [file join $root build demtra_model.osdi]] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}
file mkdir $folder
cd $folder

# RESET TEST IN ICARUS
file delete -force reset.vvp reset.log
set sources [list [file join $root benches sequencer_reset.sv]]
foreach name {demtra_sequencer demtra_sar demtra_logic} {
    lappend sources [file join $root rtl $name.sv]
}
if {[catch {exec iverilog -g2012 -s sequencer_reset -o reset.vvp {*}$sources >& reset_build.log} message]} {
    fail "iverilog: $message (see $folder/reset_build.log)"
}
if {[catch {exec vvp -n reset.vvp > reset.log 2>@1} message]} {
    fail "vvp: $message (see $folder/reset.log)"
}
set text [read [set handle [open reset.log]]]
close $handle
if {[catch {demtra::sequencer::reset_figure $text} unknown_outputs]} {
    fail "$unknown_outputs (see $folder/reset.log)"
}
foreach line [split $text \n] {
    if {[string match "unknown: *" $line]} {
        puts $line
    }
}
puts "unknown_outputs = $unknown_outputs"

# DECK AND NGSPICE
# One flat deck, as signoff builds for its own benches: the corner's header, the kit's cells
# as signoff extracted them, then benches/sequencer.sp with its includes in line and $ROOT given.
file delete -force sequencer.dat
if {[catch {
    set deck [demtra::deck::flatten [file join $root benches sequencer.sp] [list $header $kit_cells] $root]
    demtra::deck::run sequencer_run $deck
} message]} {
    fail $message
}

# CHECKS
# The frames are judged with the pinned AXIS_SETTLE, and an RTL that declares another is a failure of its own.
if {[catch {
    set axis_settle [demtra::sequencer::rtl_parameter [file join $root rtl demtra_sequencer.sv] AXIS_SETTLE]
    set failures [demtra::sequencer::axis_settle_failures $axis_settle]
    set waves [demtra::sequencer::read_waveforms sequencer.dat]
    set result [demtra::sequencer::check $waves $demtra::sequencer::axis_settle_clocks]
} message]} {
    fail $message
}
puts "AXIS_SETTLE of the RTL: $axis_settle clocks"
foreach entry [dict get $result held] {
    puts [demtra::sequencer::held_line $entry]
}
lappend failures {*}[dict get $result failures]
foreach line $failures {
    puts "failed: $line"
}

# A run in which no frame could be judged has no held error, and its failures say why.
if {[llength [dict get $result held]] > 0} {
    set worst [demtra::sequencer::worst_held [dict get $result held]]
    puts [format "held_error_mv = %.4f" [expr {1e3*$worst}]]
}
puts "failures = [llength $failures]"
