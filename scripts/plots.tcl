# Datasheet plots from a sign-off run, drawn by gnuplot.
# Usage: tclsh scripts/plots.tcl RUN_FOLDER OUTPUT_FOLDER
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]
source [file join $root scripts deck.tcl]

proc fail {message} {demtra::deck::stop plots $message}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/plots.tcl RUN_FOLDER OUTPUT_FOLDER"
}
lassign $argv run output
set run [file normalize $run]
set output [file normalize $output]
set work [file join $root build plots]
file mkdir $work $output
set corners {tt ss_cold ff_hot}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc gnuplot {name script} {
    set path [file join $::work $name.gp]
    write $path "set terminal pngcairo noenhanced size 900,420 font 'sans,10'\nset output '[file join $::output $name.png]'\n$script"
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot $name: $message"
    }
}

# Rows of numbers, with wrdata's header line skipped where it has one.
proc table {path columns} {
    if {![file readable $path]} {
        fail "$path is missing; run `make signoff` first"
    }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] == 0 || ![string is double -strict [lindex $row 0]]} continue
        if {[llength $row] < $columns} {
            close $handle
            fail "$path: a row of [llength $row] columns, $columns expected"
        }
        lappend rows $row
    }
    close $handle
    return $rows
}

# TRANSFER AND NONLINEARITY
set plots {}
foreach corner $corners {
    set rows [table [file join $run linearity $corner linearity.dat] 2]
    set xs [lmap row $rows {lindex $row 0}]
    set ys [lmap row $rows {lindex $row 1}]
    lassign [demtra::fit::line $xs $ys] slope offset
    set text ""
    foreach x $xs y $ys residual [demtra::fit::residuals $xs $ys] {
        append text "$x $y [expr {100.0*$residual/(2.0*$slope)}]\n"
    }
    write [file join $work transfer_$corner.dat] $text
}
set lines [join [lmap corner $corners {format "'%s' using 1:2 with linespoints title '%s'" [file join $work transfer_$corner.dat] $corner}] ", "]
set residuals [join [lmap corner $corners {format "'%s' using 1:3 with linespoints title '%s'" [file join $work transfer_$corner.dat] $corner}] ", "]
gnuplot transfer "set multiplot layout 1,2
set grid
set xlabel 'normalized input x'
set ylabel 'out (V)'
set key top left
plot $lines
set ylabel 'residual from the fitted line (% FS)'
plot $residuals
unset multiplot
"

# OUTPUT AGAINST SUM
# sum_scale.dat: x and out for S = 28, 14 and 56 uA. The change is taken against 28 uA.
set rows [table [file join $run sum_scale tt sum_scale.dat] 6]
set text ""
foreach row $rows {
    lassign $row x middle - low - high
    if {[lsearch -exact -real {-0.4 -0.2 0 0.2 0.4} [format %.2f $x]] < 0} continue
    append text [format "# x = %.2f\n14 %.4f\n28 0\n56 %.4f\n\n\n" $x [expr {1e3*($low - $middle)}] [expr {1e3*($high - $middle)}]]
}
write [file join $work sum.dat] $text
gnuplot sum "set grid
set xlabel 'input sum S (uA)'
set ylabel 'out minus out at 28 uA (mV)'
set key outside right
set logscale x 2
set xtics (14, 28, 56)
plot for \[index=0:4\] '[file join $work sum.dat]' index index using 1:2 with linespoints title sprintf('x = %+.1f', -0.4 + 0.2*index)
"

# WAKE-UP
# wakeup.dat: time and value for out_x0, out_plus, out_minus and power_on.
set rows [table [file join $run wakeup tt wakeup.dat] 8]
set times [lmap row $rows {lindex $row 0}]
set power_on [lmap row $rows {lindex $row 7}]
if {[catch {demtra::fit::rising_edge $times $power_on 0.9} edge]} {
    fail "wakeup.dat: $edge"
}
set text ""
foreach row $rows {
    append text "[expr {1e6*([lindex $row 0] - $edge)}] [lindex $row 1] [lindex $row 3] [lindex $row 5]\n"
}
write [file join $work wakeup.dat] $text
set final [lindex $rows end 3]
gnuplot wakeup "set multiplot layout 1,2
set grid
set xlabel 'time after the power_on edge (us)'
set ylabel 'out (V)'
set key bottom right
set xrange \[-5:200\]
plot '[file join $work wakeup.dat]' using 1:2 with lines title 'x = 0, 4 x 2 uA', '' using 1:3 with lines title 'x = +0.5', '' using 1:4 with lines title 'x = -0.5'
set ylabel 'out, x = +0.5 (V)'
set yrange \[[expr {$final*0.995}]:[expr {$final*1.005}]\]
set xrange \[0:100\]
plot '[file join $work wakeup.dat]' using 1:3 with lines title 'out', [expr {$final*1.001}] with lines dashtype 2 lc rgb 'gray40' title '0.1% band', [expr {$final*0.999}] with lines dashtype 2 lc rgb 'gray40' notitle
unset multiplot
"

# SEQUENCER TIMING
# The first two-axis frame of the sequencer bench (tick at 450.3 us): digital outputs stacked,
# out and the held value below.
set rows [table [file join $run sequencer tt sequencer.dat] 18]
set text ""
foreach row $rows {
    set time [expr {1e6*[lindex $row 0]}]
    if {$time < 450 || $time > 530} continue
    lassign [lrange $row 5 12] clk power_on wake sample busy axis out hold
    set stack {}
    foreach value [list $clk $power_on $wake $sample $axis $busy] level {10 8 6 4 2 0} {
        lappend stack [expr {$value/1.8*0.8 + $level}]
    }
    append text "$time [join $stack] $out $hold\n"
}
write [file join $work sequencer.dat] $text
gnuplot sequencer "set multiplot layout 2,1
set grid
unset key
set ytics ('busy' 0.4, 'axis' 2.4, 'sample' 4.4, 'wake' 6.4, 'power_on' 8.4, 'clk' 10.4)
set xrange \[450:530\]
plot for \[column=2:7\] '[file join $work sequencer.dat]' using 1:column with lines lc rgb 'black'
set ytics auto
set key bottom right
set xlabel 'time (us)'
set ylabel 'V'
plot '[file join $work sequencer.dat]' using 1:8 with lines title 'out (model)', '' using 1:9 with lines title 'host capacitor'
unset multiplot
"
puts "plots: transfer, sum, wakeup and sequencer written to $output"
