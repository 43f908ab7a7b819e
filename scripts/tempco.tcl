# pucbandgap tempco bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tempco_lib.tcl]

proc fail {message} {
    puts stderr "tempco failed: $message"
    exit 1
}

# Run the search, or read a stored output given as the argument
if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/tempco.tcl ?search_output?"
}
if {[catch {
    set expected {}
    if {[llength $argv] == 1} {
        set data [lindex $argv 0]
    } else {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
            if {![info exists ::env($name)]} {
                error "$name is not set, so this is not a signoff run"
            }
        }
        set data [tempco::search $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root]
        for {set code 0} {$code < $tempco::codes} {incr code} {
            lappend expected $code
        }
    }
    set results [tempco::measure_run [tempco::read_run $data] $expected]
} message]} {
    fail $message
}

# Report the best code
if {[catch {tempco::best $results} best]} {
    puts [tempco::table $results ""]
    puts "tc_ppm = failed"
    fail $best
}
puts [tempco::table $results $best]
puts [format "tc_ppm = %.4g" [dict get $best tc_ppm]]
puts "best_code = [dict get $best code]"
puts [format "vref_best = %.6g" [dict get $best vref]]
