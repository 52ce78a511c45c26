set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# CASES
# Each block's shortest bench, and the rows of the whole core that the crossings could move.
set corners {ss_cold ss_1v62_50c ff_1v62_0c ff_1v62_50c ss_low_passives ff_high_passives}
set benches {startup pairs linearity sum_scale tia_loop wakeup}

# RUNS
# The row lines that signoff prints are kept as they are, for the table in the design notes.
# signoff sim exits non-zero on a missed row as well as on a failed run.
set log_path [file join $root build crossings.log]
file mkdir [file dirname $log_path]
set log [open $log_path w]
set unmet 0
foreach corner $corners {
    foreach bench $benches {
        if {[catch {exec signoff sim design/crossings.toml $bench --corner $corner --samples 0 2>@1} output]} {
            incr unmet
        }
        foreach line [split $output \n] {
            if {[string match "row *" $line]} {
                puts $log "$bench $corner: $line"
                puts "$bench $corner: $line"
            }
        }
        flush $log
    }
}
close $log
if {$unmet > 0} {
    puts stderr "crossings: $unmet runs missed a row or ended with an error, see $log_path"
    exit 1
}
