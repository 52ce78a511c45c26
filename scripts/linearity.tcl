# Nonlinearity of a transfer bench, from the table that its deck wrote: x from -0.8 to +0.8
# in 33 points against out. The table is linearity.dat (the linearity bench) unless one is
# named, as the amplifier's tia_transfer bench names tia_transfer.dat.
source [file join [file dirname [info script]] fit.tcl]

set name [expr {$argc > 0 ? [lindex $argv 0] : "linearity.dat"}]
set rows [demtra::fit::read_table [file join $env(SIGNOFF_DIR) $name] 2]
if {[llength $rows] != 33} {
    error "$name holds [llength $rows] points, not the 33 of x = -0.8 to +0.8"
}
set xs [lmap row $rows {lindex $row 0}]
set ys [lmap row $rows {lindex $row 1}]
if {abs([lindex $xs 0] + 0.8) > 1e-6 || abs([lindex $xs end] - 0.8) > 1e-6} {
    error "$name runs from x = [lindex $xs 0] to [lindex $xs end], not -0.8 to +0.8"
}

# A reversed input or amplifier still gives a clean line, so the slope is checked too.
lassign [demtra::fit::line $xs $ys] gain offset
if {$gain <= 0} {
    error [format "out falls with x (gain %.6f V), so the input or the amplifier is reversed" $gain]
}
puts [format "gain_v = %.6f" $gain]
puts [format "offset_v = %.6f" $offset]
puts [format "inl_pct_fs = %.5f" [demtra::fit::inl_pct_fs $xs $ys]]
