# Nonlinearity of the amplifier alone, from the table that the tia_transfer deck wrote.
source [file join [file dirname [info script]] fit.tcl]

set rows [demtra::fit::read_table [file join $env(SIGNOFF_DIR) tia_transfer.dat] 2]
if {[llength $rows] != 33} {
    error "tia_transfer.dat holds [llength $rows] points, not the 33 of x = -0.8 to +0.8"
}
set xs {}
set ys {}
foreach row $rows {
    lappend xs [lindex $row 0]
    lappend ys [lindex $row 1]
}
if {abs([lindex $xs 0] + 0.8) > 1e-6 || abs([lindex $xs end] - 0.8) > 1e-6} {
    error "tia_transfer.dat runs from x = [lindex $xs 0] to [lindex $xs end], not -0.8 to +0.8"
}

# A current into sum of the wrong sign still gives a clean line, so the slope is checked too.
lassign [demtra::fit::line $xs $ys] gain offset
if {$gain <= 0} {
    error [format "out falls with x (gain %.6f V), so the input current or the amplifier is reversed" $gain]
}
puts [format "gain_v = %.6f" $gain]
puts [format "offset_v = %.6f" $offset]
puts [format "inl_pct_fs = %.5f" [demtra::fit::inl_pct_fs $xs $ys]]
