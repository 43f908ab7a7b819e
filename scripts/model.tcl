# pucbandgap model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tempco_lib.tcl]
source [file join $root scripts model_fit_lib.tcl]
source [file join $root scripts model_lib.tcl]

proc fail {message} {
    puts stderr "model failed: $message"
    exit 1
}

# Compare the model with the circuit at one code
# Both runs must hold the same temperatures. Returns the largest difference in V and its temperature.
proc compare {circuit model code} {
    foreach {what run} [list circuit $circuit model $model] {
        if {![dict exists $run $code]} {
            error "the $what run lacks code $code"
        }
    }
    set circuit_rows [dict get $circuit $code]
    set model_rows [dict get $model $code]
    if {[llength $circuit_rows] != [llength $model_rows]} {
        error "code $code has [llength $circuit_rows] circuit points and [llength $model_rows] model points"
    }
    set worst 0.0
    set where ""
    foreach circuit_row $circuit_rows model_row $model_rows {
        lassign $circuit_row temperature circuit_vref
        lassign $model_row model_temperature model_vref
        if {abs($temperature - $model_temperature) > 1e-6} {
            error "code $code pairs $temperature C of the circuit with $model_temperature C of the model"
        }
        set difference [expr {$model_vref - $circuit_vref}]
        if {$where eq "" || abs($difference) > abs($worst)} {
            set worst $difference
            set where $temperature
        }
    }
    return [list $worst $where]
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        fail "$name is not set, so this is not a signoff run"
    }
}
set folder $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)

if {[catch {
    # Fit the parameters from the block runs
    puts "model: fitting the blocks"
    set fit [modelfit::run $folder $header $netlist $root]
    set card [file join $folder pucbandgap_fit.mod]

    # Compile the model
    puts "model: compiling model/pucbandgap.va"
    set osdi [model::compile [file join $root model pucbandgap.va] [file join $folder pucbandgap.osdi]]

    # Search the trim code over the transistors
    set circuit_data [tempco::search $folder $header $netlist $root]
    set circuit [tempco::read_run $circuit_data]
    set circuit_results [tempco::measure_run $circuit [model::all_codes]]
    set best [tempco::best $circuit_results]
    set code [dict get $best code]

    # Run the model at every code
    puts "model: sweeping the model at every code"
    set model_results [model::sweep $header $card $osdi [model::all_codes] $folder model_sweep]
    set model_run [tempco::read_run [file join $folder model_sweep.dat]]
    set model_best [tempco::best $model_results]
    lassign [compare $circuit $model_run $code] worst where
} message]} {
    puts "vref_err_mv = failed"
    fail $message
}

# Report both searches and the agreement
puts "circuit trim search"
puts [tempco::table $circuit_results $best]
puts "model trim search"
puts [tempco::table $model_results $model_best]
puts "best_code = $code"
puts "model_best_code = [dict get $model_best code]"
puts [format "model_tc_ppm = %.4g" [dict get [lindex $model_results $code] tc_ppm]]
puts [format "circuit_tc_ppm = %.4g" [dict get $best tc_ppm]]
puts [format "model: largest difference at code %d is %.3f mV at %g C" $code [expr {$worst * 1e3}] $where]
puts [format "vref_err_mv = %.4g" [expr {abs($worst) * 1e3}]]
