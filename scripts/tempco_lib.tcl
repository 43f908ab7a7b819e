# pucbandgap tempco measurement

namespace eval tempco {
    variable codes 32
    variable tmin -40.0
    variable tmax 125.0
    variable tstep 5.0
    variable troom 27.0
    variable points 34
    variable i1_min 0.5e-6
}

# Read a whole file
proc tempco::read_text {path what} {
    if {![file exists $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write the trim search deck
proc tempco::deck {header netlist top guesses data} {
    variable codes
    variable tmin
    variable tmax
    variable tstep
    variable troom

    set lines [list "pucbandgap tempco trim search" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$top\"" \
        "" \
        "* code 16 until the search sets the bits" \
        ".param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0" \
        "" \
        "* supply through the board resistance" \
        "vsupply supply 0 {vdd}" \
        "rsupply supply vdd 10" \
        "" \
        "* trim pins driven to the supply level through 10 kOhm"]
    foreach bit {4 3 2 1 0} {
        lappend lines "etrim$bit drive$bit 0 vdd 0 {bit$bit}" "rtrim$bit drive$bit trim$bit 10k"
    }
    lappend lines "" \
        "* enable pin held high through 10 kOhm" \
        "ren vdd en 10k" \
        "" \
        "xdut vdd 0 vref iptat1 iptat2 trim4 trim3 trim2 trim1 trim0 en pucbandgap" \
        "" \
        "* next-stage loads" \
        "xgate 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2" \
        "cwire vref 0 0.5p" \
        "vsense1 iptat1 load1 0" \
        "xload1 load1 load1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4" \
        "vsense2 iptat2 load2 0" \
        "xload2 load2 load2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4" \
        "" \
        "* A dc temp sweep solves each temperature from scratch, so without these guesses" \
        "* every point needs gmin stepping and the 32-code run takes minutes." \
        ".include \"$guesses\"" \
        "" \
        ".option savecurrents=0" \
        ".save v(vref) i(vsense1)" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set appendwrite"

    # The sweep grid skips 27 C, so each code gets a second one-point sweep there.
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines "" "* code $code"
        foreach bit {4 3 2 1 0} {
            lappend lines "alterparam bit$bit=[expr {($code >> $bit) & 1}]"
        }
        lappend lines "reset"
        foreach sweep [list "$tmin $tmax $tstep" "$troom $troom 1"] {
            lappend lines "dc temp $sweep" \
                "let code = 0 * v(vref) + $code" \
                "wrdata $data code v(vref) i(vsense1)"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Run ngspice on a deck
# Fails on a non-zero exit or an error in the log, and returns the run time in seconds.
proc tempco::ngspice {deck log} {
    set start [clock milliseconds]
    set status [catch {exec -ignorestderr stdbuf -oL ngspice -b $deck >& $log} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $code 2] on [file tail $deck]; see $log"
        }
        error "ngspice did not run: $output"
    }
    set errors [tempco::log_errors $log]
    if {[llength $errors]} {
        error "ngspice reported [lindex $errors 0]; see $log"
    }
    expr {([clock milliseconds] - $start) / 1000.0}
}

# Run the trim search in a folder
# Returns the path of its output.
proc tempco::search {folder header netlist root} {
    variable codes
    set deck [file join $folder tempco.sp]
    set data [file join $folder tempco.dat]
    set log [file join $folder tempco.log]

    # Write the deck
    set channel [open $deck w]
    puts -nonewline $channel [tempco::deck $header $netlist \
        [file join $root spice pucbandgap.spice] [file join $root benches running_state.inc] $data]
    close $channel

    # Remove the last output, because the deck appends to it
    file delete $data $log

    # Run ngspice
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "this corner"}]
    puts "tempco: ngspice sweeps $codes codes at $corner"
    set seconds [tempco::ngspice $deck $log]
    puts [format "tempco: ngspice finished in %.1f s" $seconds]
    return $data
}

# Read the number rows of a simulator output
# Every row must hold exactly columns numbers; labels names them in the error. With
# comments set, lines that begin with # are skipped. Returns line numbers and rows, in pairs.
proc tempco::read_rows {path columns labels what {comments 0}} {
    set text [tempco::read_text $path $what]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || ($comments && [string index [string trimleft $line] 0] eq "#")} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number has [llength $fields] columns, expected $columns[expr {$labels eq "" ? "" : " ($labels)"}]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "$path line $number holds \"$field\", which is not a number"
            }
        }
        lappend rows $number $fields
    }
    if {[llength $rows] == 0} {
        error "$what $path holds no data"
    }
    return $rows
}

# Read the search output
# Each row holds temperature, code, VREF and the I1 sense current.
proc tempco::read_run {path} {
    set run [dict create]
    # Stored test cases open with a header
    foreach {number fields} [tempco::read_rows $path 4 "temperature, code, VREF, I1" "ngspice output" 1] {
        lassign $fields temp code vref current
        if {$code != round($code) || $code < 0 || $code > 31} {
            error "$path line $number names code $code, outside 0 to 31"
        }
        set code [expr {int(round($code))}]
        dict lappend run $code [list [expr {double($temp)}] [expr {double($vref)}] [expr {double($current)}]]
    }

    # Sort each code by temperature
    set sorted [dict create]
    foreach code [lsort -integer [dict keys $run]] {
        set rows [lsort -real -index 0 [dict get $run $code]]
        set previous ""
        foreach row $rows {
            set temp [lindex $row 0]
            if {$previous ne "" && abs($temp - $previous) < 1e-6} {
                error "$path lists code $code twice at $temp C"
            }
            set previous $temp
        }
        dict set sorted $code $rows
    }
    return $sorted
}

# Check one code's curve
proc tempco::check_curve {code rows} {
    variable tmin
    variable tmax
    variable troom
    variable points

    set room [tempco::room_row $rows]
    if {$room eq ""} {
        error "code $code has no point at $troom C"
    }
    set others [expr {[llength $rows] - 1}]
    if {$others < $points} {
        error "code $code has $others temperature points besides $troom C, needs $points"
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {abs($first - $tmin) > 1e-6 || abs($last - $tmax) > 1e-6} {
        error "code $code covers $first to $last C, not $tmin to $tmax C"
    }
}

proc tempco::room_row {rows} {
    variable troom
    foreach row $rows {
        if {abs([lindex $row 0] - $troom) < 1e-6} {
            return $row
        }
    }
    return ""
}

# Measure one code
# Returns VREF at 27 C, the box tempco in ppm/C, the lowest I1 and whether the loop runs.
proc tempco::measure {code rows} {
    variable i1_min

    tempco::check_curve $code $rows
    set vrefs [lmap row $rows {lindex $row 1}]
    set currents [lmap row $rows {lindex $row 2}]
    set room [lindex [tempco::room_row $rows] 1]
    if {$room <= 0} {
        error "code $code has VREF $room V at 27 C"
    }
    set span [expr {[lindex $rows end 0] - [lindex $rows 0 0]}]
    set box [expr {([tcl::mathfunc::max {*}$vrefs] - [tcl::mathfunc::min {*}$vrefs]) / ($room * $span) * 1e6}]
    set lowest [tcl::mathfunc::min {*}$currents]
    return [dict create code $code vref $room tc_ppm $box i1_min $lowest runs [expr {$lowest > $i1_min}]]
}

# Measure every code in a run
proc tempco::measure_run {run {expected {}}} {
    foreach code $expected {
        if {![dict exists $run $code]} {
            error "ngspice output lacks code $code"
        }
    }
    set results {}
    foreach code [lsort -integer [dict keys $run]] {
        lappend results [tempco::measure $code [dict get $run $code]]
    }
    return $results
}

# Pick the best code
# The loop must run at every point, and a tie goes to the lower code.
proc tempco::best {results} {
    set best ""
    foreach result [lsort -integer -command {apply {{a b} {
            expr {[dict get $a code] - [dict get $b code]}
        }}} $results] {
        if {![dict get $result runs]} {
            continue
        }
        if {$best eq "" || [dict get $result tc_ppm] < [dict get $best tc_ppm]} {
            set best $result
        }
    }
    if {$best eq ""} {
        error "the loop is off at some temperature for every code"
    }
    return $best
}

# Find ngspice errors in its log
proc tempco::log_errors {path} {
    set text [tempco::read_text $path "ngspice log"]
    set pattern {^\s*(error|fatal)\M(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|no such vector|is not a valid .* line, ignored|^undefined parameter|unable to open input file|^too (few|many) parameters for subcircuit}
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase -- $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Format the per-code table
# No line may hold an equals sign, because signoff reads such lines as figures.
proc tempco::table {results best} {
    set lines [list [format "%4s  %10s  %10s  %10s  %s" code vref_27c_v tc_ppm i1_min_ua loop]]
    foreach result $results {
        set mark [expr {[dict get $result runs] ? "on" : "off"}]
        if {$best ne "" && [dict get $result code] == [dict get $best code]} {
            append mark "  best"
        }
        lappend lines [format "%4d  %10.6f  %10.3f  %10.4f  %s" [dict get $result code] [dict get $result vref] \
            [dict get $result tc_ppm] [expr {[dict get $result i1_min] * 1e6}] $mark]
    }
    return [join $lines \n]
}
