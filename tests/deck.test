package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]

# FAKE NGSPICE
# A shell script on PATH in place of ngspice. It waits for a file that names its deck, so two
# runs can only finish if they run at once, then prints the deck's first line and exits with
# the status that the deck's second line gives.
set bin [makeDirectory fake_ngspice]
set fake [makeFile {#!/bin/sh
deck="$2"
title=$(sed -n 1p "$deck")
status=$(sed -n 2p "$deck")
partner=$(sed -n 3p "$deck")
touch "started_$deck"
if [ -n "$partner" ]; then
    count=0
    while [ ! -e "started_$partner" ] && [ $count -lt 50 ]; do sleep 0.1; count=$((count + 1)); done
    [ -e "started_$partner" ] || { echo "error: $partner never started"; exit 1; }
fi
echo "$title"
exit $status
} ngspice $bin]
file attributes $fake -permissions 0755

proc in_folder {body} {
    global bin
    set folder [makeDirectory run_deck]
    set saved_path $::env(PATH)
    set saved_folder [pwd]
    set ::env(PATH) $bin:$saved_path
    cd $folder
    try {
        return [uplevel 1 $body]
    } finally {
        cd $saved_folder
        set ::env(PATH) $saved_path
        removeDirectory run_deck
    }
}

test deck-1 {two decks run at once and give their logs by name} -body {
    in_folder {
        set logs [demtra::deck::run_together [list first "value = 1\n0\nsecond.sp\n" second "value = 2\n0\nfirst.sp\n"]]
        list [string trim [dict get $logs first]] [string trim [dict get $logs second]]
    }
} -result {{value = 1} {value = 2}}

test deck-2 {a run that exits non-zero fails, after the other has ended} -body {
    in_folder {
        catch {demtra::deck::run_together [list first "value = 1\n3\nsecond.sp\n" second "value = 2\n0\nfirst.sp\n"]} message
        list [string match "ngspice: *first.log*" $message] [file exists second.log]
    }
} -result {1 1}

test deck-3 {an error line in a log fails although ngspice exits 0} -body {
    in_folder {
        demtra::deck::run alone "Error: unknown subckt\n0\n\n"
    }
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt (see *alone.log)}

test deck-4 {a single run gives its log} -body {
    in_folder {
        string trim [demtra::deck::run alone "Simulation done\n0\n\n"]
    }
} -result {Simulation done}

test deck-5 {figures reads name = number lines and skips the rest} -body {
    demtra::deck::figures "settle_us = 7.416\nnote = none\n  gain_v=0.45\nNo. of Data Rows : 81\n"
} -result {settle_us 7.416 gain_v 0.45}

removeDirectory fake_ngspice
