# Project tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]

configure -testdir $here -singleproc 1 -verbose e -tmpdir [file join [file dirname $here] build tests]
file mkdir [file join [file dirname $here] build tests]

# Keep the counts, which runAllTests clears
# In one process the counts add up over the files, so the last call holds them all.
set failures 0
set skipped 0
set total 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failures [expr {max($::failures, $numTests(Failed))}]
    set ::skipped [expr {max($::skipped, $numTests(Skipped))}]
    set ::total [expr {max($::total, $numTests(Total))}]
}

runAllTests

# Fail the run on any failed or skipped test, or on no tests at all
if {$total == 0} {
    puts stderr "tests: no test ran"
    exit 1
}
if {$skipped > 0} {
    puts stderr "tests: $skipped of $total were skipped"
    exit 1
}
puts "tests: [expr {$total - $failures - $skipped}] passed, $failures failed"
if {$failures > 0} {
    exit 1
}
