# Design review R6 band

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts model_fit_lib.tcl]

# Check the review's band on the recorded tt case
# The review counts the recombination current alone. The case reads 1.11 %, because the
# kit's reverse Early voltage adds about 0.6 % on top of the 0.41 % of recombination.
test r6-review-band {dVBE at equal currents at -40 C exceeds VT ln 4 by 0.4 to 0.6 %} -body {
    set points [modelfit::pnp_measure [modelfit::read_pnp [file join $root tests cases model_pnp_tt.dat]]]
    set excess [dict get [modelfit::pnp_figures $points] dvbe_excess_pct]
    puts [format "misses: recorded excess %.3f %%" $excess]
    expr {$excess >= 0.4 && $excess <= 0.6}
} -result 1

cleanupTests
