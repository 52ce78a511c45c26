# Flat ngspice decks for command benches, as signoff builds them for its own benches.
package provide demtra::deck 1.0

namespace eval demtra::deck {}

# STOPS
# A script that cannot go on says why on stderr and exits 1, so that no figure is printed.
proc demtra::deck::stop {who message} {
    puts stderr "$who: $message"
    exit 1
}

proc demtra::deck::environment {who name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        stop $who "$name is not set"
    }
    return $::env($name)
}

proc demtra::deck::contents {path root} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [string map [list {$ROOT} $root] $text]
}

# The title line of the bench, then an .include for each of the given files, then the rest
# of the bench with its own includes in line (paths from the bench's folder) and $ROOT given.
proc demtra::deck::flatten {bench includes root} {
    set lines [split [contents $bench $root] \n]
    set deck [lindex $lines 0]\n
    foreach path $includes {
        if {![file readable $path]} {
            error "$path is missing"
        }
        append deck ".include $path\n"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            append deck [contents [file join [file dirname $bench] $path] $root] \n
        } else {
            append deck $line \n
        }
    }
    return $deck
}

# ngspice in batch mode on a deck written into the current folder. Result: the log text.
# An error line in the log fails like a non-zero exit, because ngspice often exits 0 after one.
proc demtra::deck::run {name deck} {
    dict get [run_together [list $name $deck]] $name
}

# Several decks at once, each in its own single-threaded ngspice, given as name deck pairs.
# Every run is waited for before the first failure is raised. Result: the log text by name.
proc demtra::deck::run_together {runs} {
    set channels {}
    foreach {name deck} $runs {
        set handle [open $name.sp w]
        puts -nonewline $handle $deck
        close $handle
        dict set channels $name [open |[list ngspice -b $name.sp >& $name.log] w]
    }
    set logs {}
    set failures {}
    dict for {name channel} $channels {
        set status [catch {close $channel} message]
        if {[catch {
            set handle [open $name.log]
            set log [read $handle]
            close $handle
        } reason]} {
            lappend failures "ngspice: no log for $name ($reason)"
            continue
        }
        dict set logs $name $log
        if {$status} {
            lappend failures "ngspice: $message (see [file join [pwd] $name.log])"
            continue
        }
        foreach line [split $log \n] {
            if {[regexp -nocase {^\s*(error|fatal)|simulation interrupted|timestep too small|aborted} $line]} {
                lappend failures "ngspice: $line (see [file join [pwd] $name.log])"
                break
            }
        }
    }
    if {[llength $failures] > 0} {
        error [lindex $failures 0]
    }
    return $logs
}

# "name = number" lines of a log, as a dict.
proc demtra::deck::figures {log} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}
