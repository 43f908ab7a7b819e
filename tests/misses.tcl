# Listed misses

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set listed [file join $here misses]

configure -testdir $listed -singleproc 1 -verbose e -tmpdir [file join [file dirname $here] build tests]
file mkdir [file join [file dirname $here] build tests]

# Keep the counts, which runAllTests clears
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

# Each listed case must run and still miss; one that passes must leave the list
if {$total == 0} {
    puts stderr "misses: no listed case ran"
    exit 1
}
if {$skipped > 0} {
    puts stderr "misses: $skipped of $total listed cases were skipped"
    exit 1
}
if {$failures < $total} {
    puts stderr "misses: [expr {$total - $failures}] of $total listed cases now pass; move them to tests/ and clear their pending rows"
    exit 1
}
puts "misses: all $total listed cases still miss, as signoff/pending lists"
