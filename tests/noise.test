# Noise check tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set check [file join $root scripts noise_check.tcl]

proc run_check {path} {
    global check
    set status [catch {exec tclsh $check $path 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return ""
    }
    return $value
}

# Known answer
# Two 2 MOhm resistors in a divider give the thermal noise of 1 MOhm at 27 C.
test noise-divider {the check reads a resistor divider's known noise} -body {
    set folder [file join [temporaryDirectory] noise_divider]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases noise_resistors.sp] $folder
    exec sh -c "cd '$folder' && ngspice -b noise_resistors.sp" >& [file join $folder ngspice.log]
    lassign [run_check [file join $folder noise.raw]] status output
    set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * 1e6) * 1e6}]
    list $status [expr {abs([figure $output vn_10hz_uv] / $expected - 1) < 1e-3}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

# Damaged terms
test noise-negative {a negative switch term fails the check} -body {
    lassign [run_check [file join $cases noise_negative.raw]] status output
    list $status [string match "*negative or not a number*xswitch*" $output] [figure $output vn_10hz_uv]
} -result {1 1 {}}

test noise-nan {a nan term fails the check} -body {
    lassign [run_check [file join $cases noise_nan.raw]] status output
    list $status [string match "*negative or not a number*-nan*" $output] [figure $output vn_10hz_uv]
} -result {1 1 {}}

test noise-rounding {a negative term of 1e-83 from an off device is counted, not failed} -body {
    lassign [run_check [file join $cases noise_rounding.raw]] status output
    list $status [string match "*1 negative terms below*" $output] [figure $output vn_10hz_uv]
} -result {0 1 0.09104}

test noise-density {an output in densities instead of powers fails} -body {
    lassign [run_check [file join $cases noise_density.raw]] status output
    list $status [string match "*set sqrnoise*" $output]
} -result {1 1}

test noise-missing {a missing output fails with its path} -body {
    lassign [run_check [file join $cases noise_absent.raw]] status output
    list $status [string match "*no noise output at*noise_absent.raw*" $output]
} -result {1 1}

cleanupTests
