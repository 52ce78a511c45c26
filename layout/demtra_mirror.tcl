# HELPERS
proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Cut area and both metals, with 0.06 um of metal round the cut area
proc via {cut lower upper x0 y0 x1 y1} {
    rect $lower [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect $upper [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect $cut $x0 $y0 $x1 $y1
}

proc stack {x0 y0 x1 y1} {
    via via1 m1 m2 $x0 $y0 $x1 $y1
    via via2 m2 m3 $x0 $y0 $x1 $y1
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc nfet {cell w l viagate} {
    load $cell -silent
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf 1 guard 0 topc 1 botc 0 viagate $viagate]]
    sky130::sky130_fd_pr__nfet_01v8_draw $params
}

# UNIT CELLS
# The generator centres each finger on its own origin, drain on the left and source on the
# right. The offsets below (strips at +-10.145 and +-0.645 um, gate contacts at +3.5 and
# +0.54 um) are read from its output, so a change of finger size must redo them.
nfet demtra_mirror_finger 7 20 100
nfet demtra_mirror_finger_dummy 7 20 100
rect li -10.23 -3.675 10.23 3.705   ;# gate, drain and source tied
nfet demtra_mirror_cascode 1 1 0
nfet demtra_mirror_cascode_dummy 1 1 0
rect li -0.73 -0.675 0.73 0.705

load demtra_mirror -silent

# MAIN ARRAY
# Coordinates are in um from the centre of the output finger in x and the cascode row in y.
# 7 rows of 15 fingers with a dummy at each end. The output finger is the centre one and the
# four corners of the 7 x 15 block are dummies, so the 100 input fingers are symmetric about it.
set pitch 20.9
set row_pitch 8.6
set spine_in 179.0
set spine_main 181.5
set spine_avss 184.0

for {set row 0} {$row < 7} {incr row} {
    set y [expr {7.0 + (6 - $row) * $row_pitch}]
    set first 1
    set last 15
    if {$row == 0 || $row == 6} {
        set first 2
        set last 14
    }
    for {set col 0} {$col < 17} {incr col} {
        set x [expr {($col - 8) * $pitch}]
        if {$col < $first || $col > $last} {
            place demtra_mirror_finger_dummy $x $y
        } else {
            place demtra_mirror_finger $x $y
            via via1 m1 m2 [expr {$x - 10.275}] [expr {$y + 0.5}] [expr {$x - 10.015}] [expr {$y + 2.8}]
        }
        via via1 m1 m2 [expr {$x + 10.015}] [expr {$y - 3.1}] [expr {$x + 10.275}] [expr {$y - 0.8}]
    }

    # gate line and its taps to the in spines
    set x0 [expr {($first - 8) * $pitch}]
    set x1 [expr {($last - 8) * $pitch}]
    rect m1 [expr {$x0 - 9.98}] [expr {$y + 3.505}] [expr {$x1 + 9.98}] [expr {$y + 3.735}]
    foreach x [list $x0 $x1] {
        via via1 m1 m2 [expr {$x - 0.3}] [expr {$y + 3.49}] [expr {$x + 0.3}] [expr {$y + 3.75}]
    }
    rect m2 [expr {-$spine_in - 1.5}] [expr {$y + 3.42}] [expr {$spine_in + 1.5}] [expr {$y + 3.82}]

    # substrate tap above every row but the top one, for the 15 um latch-up rule
    if {$row > 0} {
        rect psd -187.0 [expr {$y + 4.0}] 187.0 [expr {$y + 4.5}]
        rect li -187.0 [expr {$y + 4.04}] 187.0 [expr {$y + 4.46}]
        rect psc -186.0 [expr {$y + 4.12}] 186.0 [expr {$y + 4.38}]
    }

    # drain and source lines
    if {$row == 3} {
        rect m2 [expr {-$spine_main - 1.5}] [expr {$y + 0.3}] -11.6 [expr {$y + 3.0}]
        rect m2 -10.9 [expr {$y + 0.3}] 9.4 [expr {$y + 3.0}]
        rect m2 10.2 [expr {$y + 0.3}] [expr {$spine_main + 1.5}] [expr {$y + 3.0}]
        via via2 m2 m3 0.5 [expr {$y + 0.5}] 0.9 [expr {$y + 2.8}]
    } else {
        rect m2 [expr {-$spine_main - 1.5}] [expr {$y + 0.3}] [expr {$spine_main + 1.5}] [expr {$y + 3.0}]
    }
    rect m2 [expr {-$spine_avss - 1.5}] [expr {$y - 3.3}] [expr {$spine_avss + 1.5}] [expr {$y - 0.6}]
    foreach side {-1 1} {
        set xa [expr {$side * ($spine_in + 0.75)}]
        via via2 m2 m3 [expr {$xa - 0.4}] [expr {$y + 3.48}] [expr {$xa + 0.4}] [expr {$y + 3.76}]
        set xa [expr {$side * ($spine_main + 0.75)}]
        via via2 m2 m3 [expr {$xa - 0.4}] [expr {$y + 0.5}] [expr {$xa + 0.4}] [expr {$y + 2.8}]
        set xa [expr {$side * ($spine_avss + 0.75)}]
        via via2 m2 m3 [expr {$xa - 0.4}] [expr {$y - 3.1}] [expr {$xa + 0.4}] [expr {$y - 0.8}]
    }
}

# CASCODE ROW
# 101 unit fingers with a dummy at each end, the output cascode in the centre. Sources run up
# to the main line over the gate poly, drains down to the in line.
set cas_pitch 1.86
for {set i 0} {$i < 103} {incr i} {
    set x [expr {($i - 51) * $cas_pitch}]
    if {$i == 0 || $i == 102} {
        place demtra_mirror_cascode_dummy $x 0
        continue
    }
    place demtra_mirror_cascode $x 0
    if {$i < 101} {
        rect poly [expr {$x + 0.5}] 0.455 [expr {$x + $cas_pitch - 0.5}] 0.785
    }
    if {$i != 51} {
        rect m1 [expr {$x + 0.53}] 0.345 [expr {$x + 0.76}] 1.1
        rect m1 [expr {$x - 0.76}] -1.1 [expr {$x - 0.53}] -0.655
    }
}
rect m1 [expr {-$spine_main - 1.5}] 1.1 -0.3 1.6
rect m1 1.6 1.1 [expr {$spine_main + 1.5}] 1.6
rect m1 [expr {-$spine_in - 1.5}] -1.6 -2.0 -1.1
rect m1 0.3 -1.6 [expr {$spine_in + 1.5}] -1.1

# dummies to the avss spines
set x [expr {51 * $cas_pitch}]
rect m1 [expr {-$spine_avss - 1.5}] -0.6 [expr {-$x - 0.53}] 0.3
rect m1 [expr {$x + 0.53}] -0.6 [expr {$spine_avss + 1.5}] 0.3
foreach side {-1 1} {
    set xa [expr {$side * ($spine_main + 0.75)}]
    stack [expr {$xa - 0.4}] 1.2 [expr {$xa + 0.4}] 1.5
    set xa [expr {$side * ($spine_in + 0.75)}]
    stack [expr {$xa - 0.4}] -1.5 [expr {$xa + 0.4}] -1.2
    set xa [expr {$side * ($spine_avss + 0.75)}]
    stack [expr {$xa - 0.4}] -0.5 [expr {$xa + 0.4}] 0.2
}

# copy node from the output finger down to the output cascode
rect m1 0.53 0.345 0.76 2.0
stack 0.44 1.97 0.96 2.43
rect m3 0.3 1.9 1.1 [expr {7.0 + 3 * $row_pitch + 2.8}]

# out and vcasn leave at the bottom edge on metal 2
rect m1 -0.76 -2.5 -0.53 -0.655
via via1 m1 m2 -0.905 -2.56 -0.385 -2.04
rect m2 -0.905 -4.7 -0.385 -2.04
set x [expr {-50 * $cas_pitch}]
rect li [expr {$x - 0.5}] 0.535 [expr {$x + 0.5}] 0.705
rect mcon [expr {$x - 0.085}] 0.535 [expr {$x + 0.085}] 0.705
via via1 m1 m2 [expr {$x - 0.13}] 0.49 [expr {$x + 0.13}] 0.75
rect m2 -100.5 0.43 [expr {$x + 0.2}] 0.81
rect m2 -100.5 -4.7 -100.0 0.81

# SPINES AND SUBSTRATE RING
set top [expr {7.0 + 6 * $row_pitch + 3.82}]
set edge [expr {$top + 2.28}]
foreach side {-1 1} {
    set x0 [expr {$side * $spine_in}]
    set x1 [expr {$side * ($spine_in + 1.5)}]
    rect m3 [expr {min($x0, $x1)}] -1.6 [expr {max($x0, $x1)}] $edge
    set x0 [expr {$side * $spine_main}]
    set x1 [expr {$side * ($spine_main + 1.5)}]
    rect m3 [expr {min($x0, $x1)}] 1.1 [expr {max($x0, $x1)}] [expr {$top - 0.8}]
    set x0 [expr {$side * $spine_avss}]
    set x1 [expr {$side * ($spine_avss + 1.5)}]
    rect m3 [expr {min($x0, $x1)}] -4.6 [expr {max($x0, $x1)}] [expr {$edge - 0.1}]
    set xa [expr {$side * ($spine_avss + 0.75)}]
    stack [expr {$xa - 0.4}] -4.1 [expr {$xa + 0.4}] -3.8
    stack [expr {$xa - 0.4}] [expr {$edge - 0.9}] [expr {$xa + 0.4}] [expr {$edge - 0.6}]
}

foreach band [list \
    {-188.0 -4.7 188.0 -3.2} \
    [list -188.0 [expr {$edge - 1.5}] 188.0 $edge] \
    [list -188.0 -4.7 -186.5 $edge] \
    [list 186.5 -4.7 188.0 $edge] \
] {
    lassign $band x0 y0 x1 y1
    rect psd $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect m1 [expr {$x0 + 0.44}] [expr {$y0 + 0.44}] [expr {$x1 - 0.44}] [expr {$y1 - 0.44}]
    rect psc [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$x1 - 0.5}] [expr {$y1 - 0.5}]
    rect mcon [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$x1 - 0.5}] [expr {$y1 - 0.5}]
}

# PORTS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}
pin in m3 [expr {-$spine_in - 1.5}] [expr {$edge - 1.0}] [expr {-$spine_in}] $edge 1
pin out m2 -0.905 -4.7 -0.385 -4.2 2
pin vcasn m2 -100.5 -4.7 -100.0 -4.2 3
pin avss m1 -100.0 -4.26 100.0 -3.64 4

select top cell
puts "demtra_mirror: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
gds write demtra_mirror.gds
quit -noprompt
