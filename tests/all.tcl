# ==============================================================================
# all.tcl -- run every tests/*.test in one interpreter
# ==============================================================================
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set ::project [file dirname $here]
configure -testdir $here -verbose e
set ::tcltest::testSingleFile false

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test files"
    exit 1
}
foreach file $files {
    if {[catch {source $file} message]} {
        puts stderr "all.tcl: [file tail $file] did not load: $message"
        incr ::tcltest::numTests(Failed)
    }
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$passed + $failed == 0} {
    puts stderr "all.tcl: no test ran"
    exit 1
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $skipped > 0}]
