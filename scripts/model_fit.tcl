# pucbandgap model fit bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit_lib.tcl]

proc fail {message} {
    puts stderr "model_fit failed: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set, so this is not a signoff run"
    }
}

# Run the blocks and fit
puts "model_fit: corner $env(SIGNOFF_CORNER)"
set start [clock milliseconds]
if {[catch {modelfit::run $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root} result]} {
    puts "fit_residual_mv = failed"
    fail $result
}
puts [format "model_fit: card written to %s in %.1f s" [file join $env(SIGNOFF_DIR) pucbandgap_fit.mod] \
    [expr {([clock milliseconds] - $start) / 1000.0}]]

# Report the figures
dict for {name value} [dict get $result figures] {
    puts [format "%s = %.6g" $name $value]
}
