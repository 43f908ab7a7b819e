# pucbandgap model runs

source [file join [file dirname [file normalize [info script]]] tempco_lib.tcl]

namespace eval model {
    variable card_name pucbandgap_fit
    variable groups {mm_vos mm_k3 mm_ratio mm_is mm_rho mm_kp1 mm_kp2}
    variable kit_sections {tt ss ff sf fs}
}

proc model::all_codes {} {
    set codes {}
    for {set code 0} {$code < $tempco::codes} {incr code} {
        lappend codes $code
    }
    return $codes
}

# Compile the Verilog-A model
proc model::compile {va osdi} {
    if {[auto_execok openvaf] eq ""} {
        error "openvaf is not on PATH, so the model can't be compiled"
    }
    if {![file exists $va]} {
        error "no Verilog-A model at $va"
    }
    file delete $osdi
    if {[catch {exec openvaf $va -o $osdi 2>@1} output]} {
        error "openvaf failed on $va: [string trim $output]"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi: [string trim $output]"
    }
    return $osdi
}

# Read one parameter from a model card
proc model::card_value {card name} {
    set text [tempco::read_text $card "model card"]
    if {![regexp -nocase -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "model card $card has no $name"
    }
    return $value
}

# Write a kit header for runs outside signoff
# The loads take the kit section named by the corner's first two letters, and tt otherwise.
proc model::header {corner vdd path} {
    variable kit_sections
    set section [string range $corner 0 1]
    if {$section ni $kit_sections} {
        set section tt
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's loads can't be found"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set channel [open $path w]
    puts $channel "* $corner"
    puts $channel ".lib \"$library\" $section"
    puts $channel ".temp 27"
    puts $channel ".param vdd=$vdd"
    close $channel
    return $path
}

# Write one bench per code
# Every code gets its own instance, supply resistor, pin ties and loads, as in tempco::deck,
# so that one temperature sweep covers all codes.
proc model::bench {header card codes} {
    variable card_name

    set lines [list ".include \"$header\"" ".include \"$card\"" "" \
        "* supply, one board resistance per code" \
        "vsupply supply 0 {vdd}"]
    foreach code $codes {
        set pins {}
        foreach bit {4 3 2 1 0} {
            lappend pins trim${bit}_$code
        }
        lappend lines "" "* code $code" \
            "rsupply_$code supply vdd_$code 10"
        foreach bit {4 3 2 1 0} {
            set level [expr {($code >> $bit) & 1 ? "vdd_$code" : "0"}]
            lappend lines "rtrim${bit}_$code $level trim${bit}_$code 10k"
        }
        lappend lines "ren_$code vdd_$code en_$code 10k" \
            "nbandgap_$code vdd_$code 0 vref_$code iptat1_$code iptat2_$code $pins en_$code $card_name" \
            "xgate_$code 0 vref_$code 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2" \
            "cwire_$code vref_$code 0 0.5p" \
            "vsense1_$code iptat1_$code load1_$code 0" \
            "xload1_$code load1_$code load1_$code 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4" \
            "vsense2_$code iptat2_$code load2_$code 0" \
            "xload2_$code load2_$code load2_$code 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4"
    }
    set saves {}
    foreach code $codes {
        lappend saves v(vref_$code) i(vsense1_$code)
    }
    lappend lines "" ".option savecurrents=0" ".save $saves"
    return $lines
}

# Write the sweep and its output rows
# Rows hold temperature, code, VREF and I1, as tempco::read_run expects.
proc model::sweep_lines {codes data} {
    set lines {}
    foreach sweep [list "$tempco::tmin $tempco::tmax $tempco::tstep" "$tempco::troom $tempco::troom 1"] {
        lappend lines "dc temp $sweep"
        foreach code $codes {
            lappend lines "let code = 0 * v(vref_$code) + $code" \
                "wrdata $data code v(vref_$code) i(vsense1_$code)"
        }
    }
    return $lines
}

# pre_osdi takes the path as it stands, quotes and all, so a path with spaces can't load.
proc model::control_head {osdi} {
    if {[regexp {\s} $osdi]} {
        error "the model library path \"$osdi\" holds a space, which pre_osdi can't read"
    }
    return [list ".control" "pre_osdi $osdi" "set num_threads=1" "set wr_singlescale" "set appendwrite"]
}

# Write the temperature sweep deck
proc model::sweep_deck {header card osdi codes data} {
    set lines [list "pucbandgap model temperature sweep"]
    lappend lines {*}[model::bench $header $card $codes] ""
    lappend lines {*}[model::control_head $osdi]
    lappend lines {*}[model::sweep_lines $codes $data]
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Run ngspice on a deck
# Lines that the deck echoes as "progress: ..." go to the progress command as they come.
proc model::run {deck log {progress ""}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set command [list ngspice -b $deck]
    if {[auto_execok stdbuf] ne ""} {
        set command [linsert $command 0 stdbuf -oL]
    }
    set start [clock milliseconds]
    set pipe [open |[list {*}$command 2>@1] r]
    set channel [open $log w]
    while {[gets $pipe line] >= 0} {
        puts $channel $line
        if {$progress ne "" && [regexp {^progress: (.*)$} $line -> text]} {
            {*}$progress $text
        }
    }
    close $channel
    if {[catch {close $pipe} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $code 2]; see $log"
        }
        if {[lindex $code 0] ne "NONE"} {
            error "ngspice did not run: $output"
        }
    }
    set errors [tempco::log_errors $log]
    if {[llength $errors]} {
        error "ngspice reported [lindex $errors 0]; see $log"
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Sweep the model over temperature at each code
proc model::sweep {header card osdi codes folder name} {
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.dat]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel [model::sweep_deck $header $card $osdi $codes $data]
    close $channel

    # Remove the last output, because the deck appends to it
    file delete $data $log
    model::run $deck $log
    return [tempco::measure_run [tempco::read_run $data] $codes]
}

# Mean and sample sigma of a list
proc model::mean_sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    return [list $mean $sigma]
}

# Draw one standard normal pair
proc model::normal_pair {} {
    set u1 [expr {1.0 - rand()}]
    set u2 [expr {rand()}]
    set radius [expr {sqrt(-2.0 * log($u1))}]
    set angle [expr {2.0 * acos(-1.0) * $u2}]
    return [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
}

# Draw the mismatch offsets
# Groups are drawn in the fixed order of model::groups, so a seed gives the same draws
# whatever order the sigma dict lists them in.
proc model::draws {sigmas count seed} {
    variable groups
    foreach name [dict keys $sigmas] {
        if {$name ni $groups} {
            error "unknown mismatch group $name, expected one of $groups"
        }
        set sigma [dict get $sigmas $name]
        if {![string is double -strict $sigma] || $sigma < 0} {
            error "mismatch group $name has sigma \"$sigma\""
        }
    }
    expr {srand($seed)}
    set spare {}
    set result {}
    for {set draw 0} {$draw < $count} {incr draw} {
        set offsets [dict create]
        foreach name $groups {
            if {![dict exists $sigmas $name]} {
                continue
            }
            if {![llength $spare]} {
                set spare [model::normal_pair]
            }
            set spare [lassign $spare value]
            dict set offsets $name [expr {[dict get $sigmas $name] * $value}]
        }
        lappend result $offsets
    }
    return $result
}

# Write the mismatch deck
# All draws run in one ngspice session, and altermod moves the one card that every code shares.
# Each row holds temperature, draw, then VREF and I1 for codes 0 to 31, because one wide
# wrdata per sweep runs much faster than one per code.
proc model::draws_deck {header card osdi draws data} {
    variable card_name
    set codes [model::all_codes]
    set columns {}
    foreach code $codes {
        lappend columns v(vref_$code) i(vsense1_$code)
    }
    set lines [list "pucbandgap model mismatch draws"]
    lappend lines {*}[model::bench $header $card $codes] ""
    lappend lines {*}[model::control_head $osdi]
    set number 0
    foreach offsets $draws {
        lappend lines "" "* draw $number"
        dict for {name value} $offsets {
            lappend lines "altermod $card_name $name = [format %.10g $value]"
        }
        foreach sweep [list "$tempco::tmin $tempco::tmax $tempco::tstep" "$tempco::troom $tempco::troom 1"] {
            lappend lines "dc temp $sweep" \
                "let draw = 0 * v(vref_0) + $number" \
                "wrdata $data draw $columns"
        }
        lappend lines "destroy all"
        incr number
        if {$number % 100 == 0 || $number == [llength $draws]} {
            lappend lines "echo progress: draw $number of [llength $draws]"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Read the mismatch output
# Each draw comes back as a tempco run, a dict of code to rows of temperature, VREF and I1.
proc model::read_draws {path count} {
    set width [expr {2 + 2 * $tempco::codes}]
    set rows [dict create]
    foreach {number fields} [tempco::read_rows $path $width "temperature, draw, VREF and I1 of each code" "ngspice output"] {
        set draw [lindex $fields 1]
        if {$draw != round($draw) || $draw < 0 || $draw >= $count} {
            error "$path line $number names draw $draw, outside 0 to [expr {$count - 1}]"
        }
        dict lappend rows [expr {int(round($draw))}] [lreplace $fields 1 1]
    }

    # Split each draw by code
    set runs {}
    for {set draw 0} {$draw < $count} {incr draw} {
        if {![dict exists $rows $draw]} {
            error "ngspice output $path lacks draw $draw"
        }
        set run [dict create]
        set previous ""
        foreach row [lsort -real -index 0 [dict get $rows $draw]] {
            set temp [expr {double([lindex $row 0])}]
            if {$previous ne "" && abs($temp - $previous) < 1e-6} {
                error "$path lists draw $draw twice at $temp C"
            }
            set previous $temp
            foreach code [model::all_codes] {
                set column [expr {1 + 2 * $code}]
                dict lappend run $code [list $temp [expr {double([lindex $row $column])}] \
                    [expr {double([lindex $row [expr {$column + 1}]])}]]
            }
        }
        lappend runs $run
    }
    return $runs
}

# Pick the code a single trim at 27 C gives
# The code whose VREF at 27 C is nearest the target wins, and a tie goes to the lower code.
proc model::single_trim {results target} {
    set pick ""
    foreach result [lsort -integer -command {apply {{a b} {
            expr {[dict get $a code] - [dict get $b code]}
        }}} $results] {
        set distance [expr {abs([dict get $result vref] - $target)}]
        if {$pick eq "" || $distance < $nearest} {
            set pick $result
            set nearest $distance
        }
    }
    if {$pick eq ""} {
        error "no code to trim"
    }
    return $pick
}

# Measure one draw
proc model::draw_figures {run target} {
    set results [tempco::measure_run $run [model::all_codes]]
    set best [tempco::best $results]
    set trim [model::single_trim $results $target]
    return [dict create best_code [dict get $best code] best_tc [dict get $best tc_ppm] \
        best_vref [dict get $best vref] trim_code [dict get $trim code] \
        trim_tc [dict get $trim tc_ppm] trim_vref [dict get $trim vref]]
}

# Run every draw at all 32 codes
proc model::run_draws {header card osdi draws target folder name {progress ""}} {
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.dat]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel [model::draws_deck $header $card $osdi $draws $data]
    close $channel

    file delete $data $log
    model::run $deck $log $progress
    set figures {}
    foreach run [model::read_draws $data [llength $draws]] {
        lappend figures [model::draw_figures $run $target]
    }
    return $figures
}
