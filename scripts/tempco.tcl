# pucbandgap tempco bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tempco_lib.tcl]

proc fail {message} {
    puts stderr "tempco failed: $message"
    exit 1
}

proc simulate {root} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set, so this is not a signoff run"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set deck [file join $folder tempco.sp]
    set data [file join $folder tempco.dat]
    set log [file join $folder tempco.log]

    # Write the deck
    set channel [open $deck w]
    puts -nonewline $channel [tempco::deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        [file join $root spice pucbandgap.spice] [file join $root benches running_state.inc] $data]
    close $channel

    # Remove the last output, because the deck appends to it
    file delete $data $log

    # Run ngspice
    puts "tempco: ngspice sweeps $tempco::codes codes at $::env(SIGNOFF_CORNER)"
    set start [clock milliseconds]
    set status [catch {exec -ignorestderr stdbuf -oL ngspice -b $deck >& $log} output options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $code 2]; see $log"
        }
        error "ngspice did not run: $output"
    }
    set errors [tempco::log_errors $log]
    if {[llength $errors]} {
        error "ngspice reported [lindex $errors 0]; see $log"
    }
    puts [format "tempco: ngspice finished in %.1f s" $seconds]
    return $data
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
        set data [simulate $root]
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
