set root [file dirname [file dirname [file normalize [info script]]]]
set run_directory [file join $root build design]
source [file join $root scripts fit.tcl]

proc fail {message} {
    puts stderr "pair: $message"
    exit 1
}

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

# CORNERS
# library section, supply (V), temperature (C)
set corners {
    tt      {tt 1.80 27}
    ss_cold {ss 1.62  0}
    ff_hot  {ff 1.98 50}
}

# LOOP DEVICES
# W and L in um. Finger counts must be even for the cell's junction formula.
set devices {pfet_01v8 pfet_01v8_hvt}
set sizes {
    {324  1.08 12}
    {700  0.5  14}
    {1000 0.5  20}
    {1400 0.5  28}
    {1400 0.35 28}
    {2800 0.5  56}
}

set variants {}
foreach device $devices {
    foreach size $sizes {
        lassign $size width length fingers
        set tag [string map {. p} [format "%s_w%d_l%.2f" [string range $device 5 end] $width $length]]
        lappend variants [list $tag $device $width $length $fingers]
    }
}

set tail 420e-9
set probe_frequency 100e3
set sums_scaled {28 14 42 56}  ;# the first sets full scale, as in the sum_scale bench
set sum_line 42
set boltzmann_over_charge 8.617333e-5

# DECK
proc junctions {width fingers} {
    if {$fingers % 2 != 0} {
        fail "odd finger count $fingers"
    }
    set strip [expr {$width/double($fingers) + 0.58}]
    return [format "ad=%.4g as=%.4g pd=%.6g ps=%.6g" \
        [expr {0.29*$width}] [expr {0.29*$width}] \
        [expr {$fingers*$strip}] [expr {($fingers + 2)*$strip}]]
}

proc deck {corner section supply temperature} {
    global variants tail probe_frequency sums_scaled sum_line
    set lines {}
    lappend lines "Translinear loop devices at $corner"
    lappend lines ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
    lappend lines ".temp $temperature"
    lappend lines ""
    lappend lines "* SUPPLY AND SWEEP SOURCES"
    lappend lines "vavdd avdd 0 $supply"
    lappend lines "vsum sum 0 8 \$ input sum in uA"
    lappend lines "vx x 0 0"

    foreach variant $variants {
        lassign $variant tag device width length fingers
        set model "sky130_fd_pr__$device w=$width l=$length nf=$fingers [junctions $width $fingers]"
        lappend lines ""
        lappend lines "* [string toupper "$device w $width l $length nf $fingers"]"
        lappend lines "vsa_$tag avdd sa_$tag 0.25"
        lappend lines "ik_$tag avdd sb_$tag $tail"
        lappend lines "csb_$tag sb_$tag 0 1u \$ holds sb for the gate-node probe, open in DC"
        lappend lines "vd12_$tag d12_$tag 0 0.5"
        lappend lines "vd34_$tag d34_$tag 0 0.5"
        foreach channel {1 2 3 4} sign {+ + - -} {
            lappend lines "bin${channel}_$tag g${channel}_$tag 0 i={2.5e-9*v(sum)*(1 $sign v(x))}"
        }
        lappend lines "iprobe_$tag g1_$tag 0 dc 0 ac 1"
        foreach channel {1 2 3 4} {
            lappend lines "xma${channel}_$tag g${channel}_$tag g${channel}_$tag sa_$tag sa_$tag $model"
        }
        foreach channel {1 2 3 4} drain {d12 d12 d34 d34} {
            lappend lines "xmb${channel}_$tag ${drain}_$tag g${channel}_$tag sb_$tag sb_$tag $model"
        }
    }

    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines ""
    lappend lines "* GATE NODE AT 20 nA"
    lappend lines "ac lin 1 $probe_frequency $probe_frequency"
    foreach variant $variants {
        set tag [lindex $variant 0]
        lappend lines "let cap_$tag = imag(-1/v(g1_$tag))/(2*pi*$probe_frequency)"
        lappend lines "echo \"gate $tag \$&cap_$tag\""
    }
    lappend lines ""
    lappend lines "* SLOPE FROM 10 TO 40 nA"
    lappend lines "dc vsum 4 16 2"
    set vectors {}
    foreach variant $variants {
        set tag [lindex $variant 0]
        lappend vectors "v(sa_$tag)-v(g1_$tag)"
    }
    lappend lines "wrdata slope.dat v(sum) [join $vectors]"

    set outputs {}
    foreach variant $variants {
        lappend outputs out_[lindex $variant 0]
    }
    set sweeps {}
    foreach sum $sums_scaled {
        lappend sweeps [list sum$sum.dat $sum 0.4]
    }
    lappend sweeps [list line.dat $sum_line 0.8]
    foreach sweep $sweeps {
        lassign $sweep file sum limit
        lappend lines ""
        lappend lines "* SUM $sum uA, x TO +-$limit"
        lappend lines "alter vsum dc=$sum"
        lappend lines "dc vx -$limit $limit 0.05"
        foreach variant $variants {
            set tag [lindex $variant 0]
            lappend lines "let out_$tag = (i(vd12_$tag) - i(vd34_$tag))/$tail"
        }
        lappend lines "wrdata $file v(sum) [join $outputs]"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# TABLE READING
# Checks the point count, the sweep grid and the sum that the run was made at,
# because a failed analysis can leave the previous plot in place.
proc sweep_columns {path points start sum} {
    global variants
    set count [expr {1 + [llength $variants]}]
    set rows [demtra::fit::read_table $path [expr {2*$count}]]
    if {[llength $rows] != $points} {
        fail "$path holds [llength $rows] points, not $points"
    }
    set first [lindex $rows 0 0]
    if {abs($first - $start) > 1e-6} {
        fail "$path starts at $first, not $start"
    }
    set columns {}
    for {set vector 0} {$vector < $count} {incr vector} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row [expr {2*$vector + 1}]]
        }
        lappend columns $values
    }
    if {$sum ne ""} {
        foreach value [lindex $columns 0] {
            if {abs($value - $sum) > 1e-6} {
                fail "$path was run at a sum of $value uA, not $sum"
            }
        }
    }
    return [list [lmap row $rows {lindex $row 0}] {*}$columns]
}

# RUNS
file mkdir $run_directory
set selected [expr {$argc > 0 ? $argv : [dict keys $corners]}]
set started [clock milliseconds]
set results {}

foreach corner $selected {
    if {![dict exists $corners $corner]} {
        fail "unknown corner $corner"
    }
    lassign [dict get $corners $corner] section supply temperature

    set directory [file join $run_directory $corner]
    file mkdir $directory
    foreach stale [glob -nocomplain -directory $directory *.dat pair.log] {
        file delete $stale
    }

    # ngbehavior must be set before the deck is read, so it goes in the working directory's .spiceinit.
    # Without hsa the kit bins on total W, and 2800 um falls outside every bin.
    set handle [open [file join $directory .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
    set handle [open [file join $directory pair.sp] w]
    puts -nonewline $handle [deck $corner $section $supply $temperature]
    close $handle

    puts stderr "pair: running $corner"
    set corner_start [clock milliseconds]
    cd $directory
    set status [catch {exec ngspice -b pair.sp >& pair.log} message]
    cd $root
    set seconds [expr {([clock milliseconds] - $corner_start)/1000.0}]
    set handle [open [file join $directory pair.log] r]
    set log [read $handle]
    close $handle
    if {$status != 0} {
        fail "ngspice at $corner: $message (see $directory/pair.log)"
    }
    if {[regexp -nocase -line {^.*(error|abort|fail|iteration limit|singular|too small).*$} $log line]} {
        fail "ngspice at $corner: $line (see $directory/pair.log)"
    }
    puts stderr [format "pair: %s took %.1f s" $corner $seconds]

    set thermal_voltage [expr {$::boltzmann_over_charge*($temperature + 273.15)}]

    set slope [sweep_columns [file join $directory slope.dat] 7 4 ""]
    set log_currents [lmap sum [lindex $slope 0] {expr {log($sum*2.5e-9)}}]

    set curves {}
    foreach sum $sums_scaled {
        lappend curves [sweep_columns [file join $directory sum$sum.dat] 17 -0.4 $sum]
    }
    set line [sweep_columns [file join $directory line.dat] 33 -0.8 $sum_line]

    set number 0
    foreach variant $variants {
        lassign $variant tag device width length fingers
        incr number
        if {![regexp -line "^gate $tag (\\S+)\\s*\$" $log -> capacitance] \
                || ![string is double -strict $capacitance] || $capacitance <= 0} {
            fail "no gate capacitance for $tag at $corner"
        }

        lassign [demtra::fit::line $log_currents [lindex $slope [expr {$number + 1}]]] volts_per_e
        set slope_factor [expr {$volts_per_e/$thermal_voltage}]
        set time_constant [expr {$capacitance*$slope_factor*$thermal_voltage/20e-9}]

        set scaled [lmap curve $curves {lindex $curve [expr {$number + 1}]}]
        set sum_term [demtra::fit::sum_change_pct_fs [lindex $curves 0 0] $scaled]
        set nonlinearity [demtra::fit::inl_pct_fs [lindex $line 0] [lindex $line [expr {$number + 1}]]]
        set gain [lindex [demtra::fit::line [lindex $line 0] [lindex $line [expr {$number + 1}]]] 0]

        lappend results [list $device $width $length $fingers $corner \
            $sum_term $nonlinearity $gain [expr {$capacitance*1e12}] $slope_factor [expr {$time_constant*1e6}]]
    }
}

# TABLE
set heading [format "%-14s %5s %5s %3s  %-8s %8s %8s %6s %7s %5s %7s" \
    device W L nf corner sum_%FS inl_%FS gain C_pF n tau_us]
set table [list $heading [string repeat - [string length $heading]]]
foreach device $devices {
    foreach size $sizes {
        lassign $size width length fingers
        foreach result $results {
            lassign $result d w l f corner sum_term nonlinearity gain capacitance slope_factor time_constant
            if {$d ne $device || $w != $width || $l != $length} continue
            lappend table [format "%-14s %5d %5.2f %3d  %-8s %8.3f %8.3f %6.3f %7.2f %5.2f %7.2f" \
                $d $w $l $f $corner $sum_term $nonlinearity $gain $capacitance $slope_factor $time_constant]
        }
    }
}
lappend table [format "wall time %.0f s" [expr {([clock milliseconds] - $started)/1000.0}]]

set handle [open [file join $run_directory pair.txt] w]
puts $handle [join $table \n]
close $handle
puts [join $table \n]
