# pucbandgap model records

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_lib.tcl]

proc fail {message} {
    puts stderr "records failed: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh scripts/records.tcl ?-seed N? ?-draws N? SIGMA_FILE OUTPUT_FOLDER tt=CARD ?CORNER=CARD ...?"
}

proc progress {text} {
    puts "records: $text"
    flush stdout
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read the arguments
set seed 1
set count 1000
set positional {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        -seed {
            set seed [lindex $argv [incr index]]
        }
        -draws {
            set count [lindex $argv [incr index]]
        }
        default {
            lappend positional $argument
        }
    }
}
if {[llength $positional] < 3} {
    usage
}
foreach {option value} [list -seed $seed -draws $count] {
    if {![string is integer -strict $value] || $value < 1} {
        fail "$option needs a positive integer, not \"$value\""
    }
}
set positional [lassign $positional sigma_file folder]
set corners [dict create]
foreach argument $positional {
    if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $argument -> name card]} {
        fail "corner \"$argument\" is not NAME=CARD"
    }
    if {![file exists $card]} {
        fail "no model card for $name at $card"
    }
    dict set corners $name [file normalize $card]
}
if {![dict exists $corners tt]} {
    fail "the draws and the trim target need a tt card"
}

# Draw the mismatch offsets
if {[catch {
    set sigmas [tempco::read_text $sigma_file "sigma file"]
    if {[catch {dict create {*}$sigmas} sigmas]} {
        error "sigma file $sigma_file is not a Tcl dict"
    }
    set draws [model::draws $sigmas $count $seed]
} message]} {
    fail $message
}

# Compile the model
file mkdir $folder
set folder [file normalize $folder]
set runs [file join $folder runs]
file mkdir $runs
progress "compiling model/pucbandgap.va"
if {[catch {model::compile [file join $root model pucbandgap.va] [file join $runs pucbandgap.osdi]} osdi]} {
    fail $osdi
}

# Sweep every corner at all 32 codes
set bests [dict create]
dict for {name card} $corners {
    if {[catch {
        set vdd [model::card_value $card vdd_fit]
        set header [model::header $name $vdd [file join $runs header_$name.spice]]
        progress "sweeping $name at $vdd V, 32 codes, -40 to 125 C"
        set results [model::sweep $header $card $osdi [model::all_codes] $runs sweep_$name]
        set best [tempco::best $results]
    } message]} {
        fail "$name: $message"
    }
    dict set bests $name $best
    set title "# VREF against trim code at $name, model card $card, supply $vdd V"
    write_file [file join $folder vref_$name.txt] "$title\n[tempco::table $results $best]\n"
    progress [format "%s best code %d, %.2f ppm/C, VREF %.4f V" $name [dict get $best code] \
        [dict get $best tc_ppm] [dict get $best vref]]
}
set target [dict get $bests tt vref]

# Run the draws at tt
progress [format "running %d draws at tt, seed %d, single trim to %.6f V" $count $seed $target]
set card [dict get $corners tt]
set start [clock milliseconds]
if {[catch {
    model::run_draws [file join $runs header_tt.spice] $card $osdi $draws $target $runs draws progress
} figures]} {
    fail "draws: $figures"
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
progress [format "draws finished in %.0f s" $seconds]

# Write the draws table
set groups [lsort [dict keys $sigmas]]
set lines [list "# $count mismatch draws at tt, seed $seed, model card $card" \
    [format "# single trim to %.6f V at 27 C, sigmas %s" $target $sigmas] \
    [format "%5s  %4s  %8s  %10s  %4s  %8s  %10s" draw best tc_ppm vref_v trim tc_ppm vref_v]]
foreach name $groups {
    lset lines end "[lindex $lines end]  [format %11s $name]"
}
set number 0
foreach offsets $draws figure $figures {
    set row [format "%5d  %4d  %8.3f  %10.6f  %4d  %8.3f  %10.6f" $number \
        [dict get $figure best_code] [dict get $figure best_tc] [dict get $figure best_vref] \
        [dict get $figure trim_code] [dict get $figure trim_tc] [dict get $figure trim_vref]]
    foreach name $groups {
        append row [format "  %11.4e" [dict get $offsets $name]]
    }
    lappend lines $row
    incr number
}
write_file [file join $folder draws.txt] "[join $lines \n]\n"

# Summarize the draws
set columns [dict create]
foreach trim {best trim} {
    set tempcos [lmap figure $figures {dict get $figure ${trim}_tc}]
    set vrefs [lmap figure $figures {dict get $figure ${trim}_vref}]
    set codes [lmap figure $figures {dict get $figure ${trim}_code}]
    lassign [model::mean_sigma $vrefs] mean sigma
    set column {}
    foreach limit {60 100} {
        set pass [llength [lsearch -all -exact [lmap value $tempcos {expr {$value <= $limit}}] 1]]
        lappend column [format "%.1f %%" [expr {100.0 * $pass / $count}]]
    }
    lappend column [format %.2f [tcl::mathfunc::max {*}$tempcos]] \
        [format %.2f [lindex [model::mean_sigma $tempcos] 0]] \
        [format %.6f $mean] [format %.3f [expr {$sigma * 1e3}]] \
        "[tcl::mathfunc::min {*}$codes] to [tcl::mathfunc::max {*}$codes]" \
        [llength [lsearch -all -regexp $codes {^(0|31)$}]]
    dict set columns $trim $column
}
set summary [list "# Mismatch draws at tt" "" \
    "draws          $count" \
    "seed           $seed" \
    [format "sigmas         %s" $sigmas] \
    [format "trim target    %.6f V at 27 C (tt at its best code)" $target] "" \
    [format "%-30s  %12s  %12s" figure "best trim" "single trim"]]
set labels {"yield at 60 ppm/C" "yield at 100 ppm/C" "worst tempco (ppm/C)" "mean tempco (ppm/C)"
    "mean VREF at 27 C (V)" "sigma of VREF at 27 C (mV)" "codes" "draws at code 0 or 31"}
foreach label $labels best [dict get $columns best] trim [dict get $columns trim] {
    lappend summary [format "%-30s  %12s  %12s" $label $best $trim]
}
lappend summary ""
lappend summary "# Corners at their own best code" ""
dict for {name best} $bests {
    lappend summary [format "%-12s code %2d  %8.3f ppm/C  %.6f V" $name [dict get $best code] \
        [dict get $best tc_ppm] [dict get $best vref]]
}
write_file [file join $folder summary.txt] "[join $summary \n]\n"
puts [join $summary \n]
progress "wrote vref_*.txt, draws.txt and summary.txt in $folder"
