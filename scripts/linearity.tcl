# Nonlinearity of a transfer bench, from the table that its deck wrote: x from -0.8 to +0.8
# in 33 points against out. The table is linearity.dat (the linearity bench) unless one is
# named, as the amplifier's tia_transfer bench names tia_transfer.dat.
source [file join [file dirname [info script]] fit.tcl]

set name [expr {$argc > 0 ? [lindex $argv 0] : "linearity.dat"}]
lassign [demtra::fit::transfer [file join $env(SIGNOFF_DIR) $name]] xs ys gain offset
puts [format "gain_v = %.6f" $gain]
puts [format "offset_v = %.6f" $offset]
puts [format "inl_pct_fs = %.5f" [demtra::fit::inl_pct_fs $xs $ys]]
