# Tempco search tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts tempco_lib.tcl]

# Run the tempco command on a stored output
proc run_tempco {name} {
    global root cases
    set status [catch {exec tclsh [file join $root scripts tempco.tcl] [file join $cases $name] 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return ""
    }
    return $value
}

proc measure_case {name} {
    global cases
    return [tempco::measure_run [tempco::read_run [file join $cases $name]]]
}

# Box tempco of known curves
test box-slope {a 60 uV/C slope on 1.2 V is 50 ppm/C} -body {
    set result [lindex [measure_case tempco_slope.dat] 0]
    expr {abs([dict get $result tc_ppm] - 50.0) < 0.05}
} -result 1

test box-falling {a falling slope gives the same positive box tempco} -body {
    set result [lindex [measure_case tempco_falling.dat] 0]
    expr {abs([dict get $result tc_ppm] - 50.0) < 0.05}
} -result 1

test box-bow {the box spans the top and bottom of a bowed curve, not its ends} -body {
    set result [lindex [measure_case tempco_bow.dat] 0]
    set expected [expr {2e-3 * (85 / 80.0) ** 2 / (1.2 * 165) * 1e6}]
    expr {abs([dict get $result tc_ppm] - $expected) < 0.01}
} -result 1

test box-room {VREF is reported at 27 C} -body {
    set result [lindex [measure_case tempco_bow.dat] 0]
    expr {abs([dict get $result vref] - 1.2) < 1e-9}
} -result 1

test box-command {the command prints the known tempco as a figure} -body {
    lassign [run_tempco tempco_slope.dat] status output
    list $status [expr {abs([figure $output tc_ppm] - 50.0) < 0.05}] [figure $output best_code]
} -result {0 1 7}

# Best code
test best-order-up {the flatter code wins when listed second} -body {
    lassign [run_tempco tempco_order_up.dat] status output
    list $status [figure $output best_code] [figure $output tc_ppm]
} -result {0 9 20}

test best-order-down {the flatter code wins when listed first} -body {
    lassign [run_tempco tempco_order_down.dat] status output
    list $status [figure $output best_code] [figure $output tc_ppm]
} -result {0 9 20}

test best-tie {a tie goes to the lower code} -body {
    dict get [tempco::best [measure_case tempco_tie.dat]] code
} -result 5

test best-loop-off {a code whose loop is off at one temperature is never chosen} -body {
    lassign [run_tempco tempco_dropout.dat] status output
    list $status [figure $output best_code]
} -result {0 20}

test best-all-off {the search fails when the loop is off for every code} -body {
    lassign [run_tempco tempco_all_off.dat] status output
    list $status [figure $output tc_ppm] [string match "*loop is off*" $output]
} -result {1 failed 1}

# Damaged ngspice output
test damaged-missing {a missing output fails with its path} -body {
    lassign [run_tempco tempco_absent.dat] status output
    list $status [string match "*tempco failed: no ngspice output at*tempco_absent.dat*" $output]
} -result {1 1}

test damaged-nan {a nan in the output fails with its line} -body {
    lassign [run_tempco tempco_garbled.dat] status output
    list $status [string match "*line 11 holds \"nan\"*" $output] [figure $output tc_ppm]
} -result {1 1 {}}

test damaged-ragged {a row missing a column fails with its line} -body {
    lassign [run_tempco tempco_ragged.dat] status output
    list $status [string match "*line 13 has 3 columns*" $output]
} -result {1 1}

test damaged-short {an output cut off before the sweep ends fails} -body {
    lassign [run_tempco tempco_short.dat] status output
    list $status [string match "*tempco failed: code 7*" $output] [figure $output tc_ppm]
} -result {1 1 {}}

test damaged-codes {a search run that lacks a code fails} -body {
    set run [tempco::read_run [file join $cases tempco_order_up.dat]]
    catch {tempco::measure_run $run {3 9 10}} message
    set message
} -result {ngspice output lacks code 10}

# Deck
test deck-codes {the deck sets all 32 codes, each swept over temperature and at 27 C} -body {
    set deck [tempco::deck header.spice cells.spice top.spice guesses.inc out.dat]
    list [regexp -all {\nreset} $deck] [regexp -all {\ndc temp -40.0 125.0 5.0} $deck] \
        [regexp -all {\ndc temp 27.0 27.0 1} $deck] [string match "*alterparam bit4=1\nalterparam bit3=1\nalterparam bit2=1\nalterparam bit1=1\nalterparam bit0=1\nreset*" $deck]
} -result {32 32 32 1}

cleanupTests
