# Sum dependence of the sum_scale bench, from the table that its deck wrote.
source [file join [file dirname [info script]] fit.tcl]

# wrdata gives x and value for each of the three curves: S = 28 (full scale), 14 and 56 uA
set rows [demtra::fit::read_table [file join $env(SIGNOFF_DIR) sum_scale.dat] 6]
if {[llength $rows] != 17} {
    error "sum_scale.dat holds [llength $rows] points, not the 17 of x = -0.4 to +0.4"
}
set xs {}
set curves {{} {} {}}
foreach row $rows {
    lappend xs [lindex $row 0]
    foreach column {1 3 5} curve {0 1 2} {
        lset curves $curve [concat [lindex $curves $curve] [lindex $row $column]]
    }
}
puts [format "change_pct_fs = %.5f" [demtra::fit::sum_change_pct_fs $xs $curves]]
