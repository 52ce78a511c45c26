# Runs every tests/*.test file in one interpreter and ends with a count line.
package require tcltest 2.5
namespace import ::tcltest::*

configure -verbose {body error}
set directory [file dirname [file normalize [info script]]]

foreach path [lsort [glob -directory $directory *.test]] {
    source $path
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
if {$failed > 0 || $passed == 0} {
    exit 1
}
