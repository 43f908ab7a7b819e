# pucbandgap noise check

# Read an ASCII rawfile of one noise point
# Returns a dict of vector name to value.
proc read_raw {path} {
    if {![file exists $path]} {
        error "no noise output at $path; the loop was off or ngspice stopped early"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set points ""
    set names {}
    set values {}
    set section header
    foreach line $lines {
        switch -- $section {
            header {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
                    continue
                }
                if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
                    continue
                }
                if {[string match Plotname:* $line] && ![string match "*V^2*" $line]} {
                    error "$path holds noise densities, not powers; set sqrnoise before the noise analysis"
                }
                if {[regexp {^Flags:\s*(\S+)} $line -> flags] && $flags ne "real"} {
                    error "$path holds $flags data, expected real noise powers"
                }
                if {[string match Variables:* $line]} {
                    set section variables
                }
            }
            variables {
                if {[string match Values:* $line]} {
                    set section values
                } elseif {[llength $line] >= 2} {
                    lappend names [lindex $line 1]
                }
            }
            values {
                foreach field [regexp -all -inline {\S+} $line] {
                    lappend values $field
                }
            }
        }
    }

    # Check the layout
    if {$count eq "" || $points eq ""} {
        error "$path has no rawfile header"
    }
    if {$points != 1} {
        error "$path holds $points frequencies, expected 1"
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] vectors, its header says $count"
    }
    if {[llength $values] != $count + 1} {
        error "$path holds [expr {[llength $values] - 1}] values for $count vectors"
    }
    set result [dict create]
    foreach name $names value [lrange $values 1 end] {
        dict set result $name $value
    }
    return $result
}

# Check every contribution
# Returns the output density in V/rtHz and the device totals sorted by size.
proc check_noise {vectors} {
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $vectors $name]} {
            error "the noise output has no $name vector"
        }
    }
    set terms [lsort [lsearch -all -inline -glob [dict keys $vectors] onoise*]]
    set terms [lsearch -all -inline -not -exact $terms onoise_spectrum]
    if {[llength $terms] == 0} {
        error "the noise output lists no contributions"
    }

    # Reject a negative or nan term, which the kit gives a fully-on switch
    # An off device can leave a term of about -1e-80 V^2/Hz in rounding, so a negative term
    # below a 1e-12 share of the total is counted apart instead of failing.
    set power [dict get $vectors onoise_spectrum]
    set bad {}
    set rounding 0
    foreach name [concat onoise_spectrum $terms] {
        set value [dict get $vectors $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            lappend bad "$name ($value)"
        } elseif {$value < 0 && ($name eq "onoise_spectrum" || $power <= 0 || -$value > 1e-12 * $power)} {
            lappend bad "$name ($value)"
        } elseif {$value < 0} {
            incr rounding
        }
    }
    if {[llength $bad]} {
        error "[llength $bad] noise terms are negative or not a number, first [lindex $bad 0]"
    }
    if {$power <= 0} {
        error "the output noise power is $power"
    }

    # Require thermal noise from the resistors
    set resistors [lsearch -all -inline -glob $terms onoise_r*_thermal]
    set noisy 0
    foreach name $resistors {
        if {[dict get $vectors $name] > 0} {
            incr noisy
        }
    }
    if {$noisy == 0} {
        error "no resistor makes thermal noise at the output"
    }

    # Rank the device totals, the terms that no shorter name contains
    set totals {}
    foreach name $terms {
        set part 0
        foreach other $terms {
            if {$other ne $name && ([string first "$other." $name] == 0 || [string first "${other}_" $name] == 0)} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend totals [list $name [dict get $vectors $name]]
        }
    }
    return [dict create density [expr {sqrt($power)}] totals [lsort -real -decreasing -index 1 $totals] \
        power $power rounding $rounding resistors [llength $resistors] noisy $noisy]
}

# Run on this run's output, or on a stored one given as the argument
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/noise_check.tcl ?rawfile?"
    exit 1
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) noise.raw]
} else {
    puts stderr "noise check failed: SIGNOFF_DIR is not set and no rawfile was given"
    exit 1
}
if {[catch {check_noise [read_raw $path]} result]} {
    puts "noise check failed: $result"
    exit 1
}
dict with result {}

# Report the largest contributions
puts "noise check: [llength $totals] devices, none negative or nan"
puts "noise check: $rounding negative terms below a 1e-12 share of the total, taken as rounding"
puts "noise check: $noisy of $resistors resistor terms make thermal noise at the output"
puts [format "%-72s %12s %8s" device uv_per_rthz share]
foreach total [lrange $totals 0 7] {
    lassign $total name value
    puts [format "%-72s %12.4f %7.1f%%" $name [expr {sqrt(max($value, 0.0)) * 1e6}] [expr {100.0 * $value / $power}]]
}
puts [format "vn_10hz_uv = %.4g" [expr {$density * 1e6}]]
