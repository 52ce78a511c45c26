package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

# The model bench's sweep, x = -0.8 to +0.8 in steps of 0.05.
set model_xs {}
for {set index -16} {$index <= 16} {incr index} {
    lappend model_xs [expr {0.05*$index}]
}

proc wakeup_figures {x0 plus minus} {
    dict create \
        settle_x0_us $x0 out_x0_v 0.9 out_x0_start_v 0.41 \
        settle_plus_us $plus out_plus_v 1.125 out_plus_start_v 0.43 \
        settle_minus_us $minus out_minus_v 0.675 out_minus_start_v 0.40
}

# SQUARE TERM
# a2 x^2 fits its line with the mean of x^2 (0.226667 on this sweep) and leaves
# a2 (0.64 - 0.226667) at the ends: 0.0009 V against 0.9 V of full scale is 0.041333% FS.
test model-quadratic-1 {a known square term gives its known residue} -body {
    format %.6f [demtra::model::quadratic_pct_fs $model_xs 0.45 0.0009]
} -result 0.041333

test model-quadratic-2 {twice the square term, or half the gain, doubles the figure} -body {
    list [format %.6f [demtra::model::quadratic_pct_fs $model_xs 0.45 0.0018]] \
        [format %.6f [demtra::model::quadratic_pct_fs $model_xs 0.225 0.0009]]
} -result {0.082667 0.082667}

test model-quadratic-3 {the sign of the term or of the gain does not matter} -body {
    list [format %.6f [demtra::model::quadratic_pct_fs $model_xs 0.45 -0.0009]] \
        [format %.6f [demtra::model::quadratic_pct_fs $model_xs -0.45 0.0009]]
} -result {0.041333 0.041333}

test model-quadratic-4 {no square term, no figure} -body {
    expr {[demtra::model::quadratic_pct_fs $model_xs 0.45 0.0] < 1e-12}
} -result 1

test model-quadratic-5 {a garbled parameter fails} -body {
    demtra::model::quadratic_pct_fs $model_xs 0.45 9e-4x
} -returnCodes error -match glob -result {*is not a number*}

test model-quadratic-6 {a zero gain fails} -body {
    demtra::model::quadratic_pct_fs $model_xs 0.0 0.0009
} -returnCodes error -match glob -result {*gain is zero*}

# SLOWEST WAKE-UP CASE
test model-slowest-1 {the slowest case wins wherever it stands} -body {
    list [demtra::model::slowest_case [wakeup_figures 40.2 35.1 38.0] {x0 plus minus}] \
        [demtra::model::slowest_case [wakeup_figures 35.1 40.2 38.0] {x0 plus minus}] \
        [demtra::model::slowest_case [wakeup_figures 35.1 38.0 40.2] {x0 plus minus}]
} -result {x0 plus minus}

test model-slowest-2 {two unequal cases in both orders} -body {
    list [demtra::model::slowest_case [wakeup_figures 30.0 31.0 0] {x0 plus}] \
        [demtra::model::slowest_case [wakeup_figures 31.0 30.0 0] {x0 plus}] \
        [demtra::model::slowest_case [wakeup_figures 31.0 30.0 0] {plus x0}]
} -result {plus x0 x0}

test model-slowest-3 {a tie goes to the earlier case} -body {
    demtra::model::slowest_case [wakeup_figures 38.0 40.2 40.2] {x0 plus minus}
} -result plus

test model-slowest-4 {a missing settling time fails} -body {
    demtra::model::slowest_case [dict remove [wakeup_figures 40.2 35.1 38.0] settle_minus_us] {x0 plus minus}
} -returnCodes error -result {the wakeup bench gave no settle_minus_us}

test model-slowest-5 {a missing start value fails} -body {
    demtra::model::slowest_case [dict remove [wakeup_figures 40.2 35.1 38.0] out_plus_start_v] {x0 plus minus}
} -returnCodes error -result {the wakeup bench gave no out_plus_start_v}

test model-slowest-6 {a garbled settling time fails} -body {
    demtra::model::slowest_case [wakeup_figures 40.2 nan 38.0] {x0 plus minus}
} -returnCodes error -match glob -result {*settle_plus_us = 'nan', not a number}

test model-slowest-7 {no cases fail} -body {
    demtra::model::slowest_case [wakeup_figures 40.2 35.1 38.0] {}
} -returnCodes error -match glob -result {no wakeup cases*}

test model-slowest-8 {an infinite settling time fails} -body {
    demtra::model::slowest_case [wakeup_figures 40.2 35.1 inf] {x0 plus minus}
} -returnCodes error -match glob -result {*settle_minus_us = 'inf', not a number}

# SLOWEST AXIS CASE
proc axis_figures {down up diagonal} {
    dict create \
        settle_down_us $down out_down_v 0.5295 out_down_start_v 0.9002 \
        settle_up_us $up out_up_v 1.2709 out_up_start_v 0.9002 \
        settle_diagonal_us $diagonal out_diagonal_v 0.5886 out_diagonal_start_v 1.2118
}

test model-axis-1 {the slowest axis case wins wherever it stands} -body {
    set cases {down up diagonal}
    list [demtra::model::slowest_case [axis_figures 14.5 12.4 12.7] $cases axis_settle] \
        [demtra::model::slowest_case [axis_figures 12.4 14.5 12.7] $cases axis_settle] \
        [demtra::model::slowest_case [axis_figures 12.4 12.7 14.5] $cases axis_settle]
} -result {down up diagonal}

test model-axis-2 {two unequal axis cases in both orders} -body {
    list [demtra::model::slowest_case [axis_figures 12.4 12.7 0] {down up} axis_settle] \
        [demtra::model::slowest_case [axis_figures 12.7 12.4 0] {down up} axis_settle] \
        [demtra::model::slowest_case [axis_figures 12.7 12.4 0] {up down} axis_settle]
} -result {up down down}

test model-axis-3 {a missing final value names the axis_settle bench} -body {
    demtra::model::slowest_case [dict remove [axis_figures 12.4 12.7 12.5] out_up_v] {down up diagonal} axis_settle
} -returnCodes error -result {the axis_settle bench gave no out_up_v}

test model-axis-4 {a garbled start value names the axis_settle bench} -body {
    demtra::model::slowest_case [dict replace [axis_figures 12.4 12.7 12.5] out_diagonal_start_v 1.21l8] \
        {down up diagonal} axis_settle
} -returnCodes error -result {the axis_settle bench gave out_diagonal_start_v = '1.21l8', not a number}
