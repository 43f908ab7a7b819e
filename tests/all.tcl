# Project tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]

# Run the tests, or with the argument misses the listed misses in tests/misses
set misses [expr {$argv eq "misses"}]
if {!$misses && [llength $argv] > 0} {
    puts stderr "usage: tclsh tests/all.tcl ?misses?"
    exit 1
}
set argv {}
set folder [expr {$misses ? [file join $here misses] : $here}]

configure -testdir $folder -singleproc 1 -verbose e -tmpdir [file join [file dirname $here] build tests]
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

# Fail the run on any skipped test, or on no tests at all
set kind [expr {$misses ? "misses" : "tests"}]
if {$total == 0} {
    puts stderr "$kind: no test ran"
    exit 1
}
if {$skipped > 0} {
    puts stderr "$kind: $skipped of $total were skipped"
    exit 1
}

# Each listed miss must still miss; one that passes must leave the list
if {$misses} {
    if {$failures < $total} {
        puts stderr "misses: [expr {$total - $failures}] of $total listed cases now pass; move them to tests/ and clear their pending rows"
        exit 1
    }
    puts "misses: all $total listed cases still miss, as signoff/pending lists"
    exit 0
}
puts "tests: [expr {$total - $failures - $skipped}] passed, $failures failed"
if {$failures > 0} {
    exit 1
}
