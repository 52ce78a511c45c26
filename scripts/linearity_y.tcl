# Nonlinearity of the y phase and its gain against x, from the two tables of the linearity_y deck.
source [file join [file dirname [info script]] fit.tcl]

lassign [demtra::fit::transfer [file join $env(SIGNOFF_DIR) linearity_y.dat] y] ys outs_y gain_y offset_y
lassign [demtra::fit::transfer [file join $env(SIGNOFF_DIR) linearity_x.dat] x] xs outs_x gain_x offset_x
puts [format "gain_y_v = %.6f" $gain_y]
puts [format "gain_x_v = %.6f" $gain_x]
puts [format "offset_y_v = %.6f" $offset_y]
puts [format "inl_pct_fs = %.5f" [demtra::fit::inl_pct_fs $ys $outs_y]]
puts [format "gain_difference_pct = %.4f" [demtra::fit::gain_difference_pct $gain_y $gain_x]]
