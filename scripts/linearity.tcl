# Nonlinearity of the linearity bench, from the table that its deck wrote.
source [file join [file dirname [info script]] fit.tcl]

set rows [demtra::fit::read_table [file join $env(SIGNOFF_DIR) linearity.dat] 2]
set xs {}
set ys {}
foreach row $rows {
    lappend xs [lindex $row 0]
    lappend ys [lindex $row 1]
}
if {[llength $rows] != 33} {
    error "linearity.dat holds [llength $rows] points, not the 33 of x = -0.8 to +0.8"
}
lassign [demtra::fit::line $xs $ys] gain offset
puts [format "gain_v = %.6f" $gain]
puts [format "offset_v = %.6f" $offset]
puts [format "inl_pct_fs = %.5f" [demtra::fit::inl_pct_fs $xs $ys]]
