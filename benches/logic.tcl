# Logic bench: benches/logic_tb.sv against demtra_logic in Icarus.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]

proc fail {message} {demtra::deck::stop logic $message}

set folder [demtra::deck::environment logic SIGNOFF_DIR]
set sources [list [file join $root benches logic_tb.sv]]
foreach name {demtra_sequencer demtra_sar demtra_logic} {
    lappend sources [file join $root rtl $name.sv]
}
foreach path $sources {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}
file mkdir $folder
cd $folder

# BUILD AND RUN
file delete -force logic.vvp logic.log
if {[catch {exec iverilog -g2012 -s logic_tb -o logic.vvp {*}$sources >& logic_build.log} message]} {
    fail "iverilog: $message (see $folder/logic_build.log)"
}
if {[catch {exec vvp -n logic.vvp > logic.log 2>@1} message]} {
    fail "vvp: $message (see $folder/logic.log)"
}
set handle [open logic.log]
set text [read $handle]
close $handle

# FIGURES
# A run without its closing line stopped early, so its count stands for nothing.
if {![regexp -line {^logic testbench done\s*$} $text]} {
    fail "the testbench did not finish (see $folder/logic.log)"
}
foreach name {failures conversions} {
    if {![regexp -line "^$name = (\\d+)\\s*\$" $text -> value($name)]} {
        fail "no $name count in the testbench's output (see $folder/logic.log)"
    }
}
foreach line [split $text \n] {
    if {[string match "failed: *" $line]} {
        puts $line
    }
}
puts "conversions = $value(conversions)"
puts "failures = $value(failures)"
