# pucbandgap datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tempco_lib.tcl]

namespace eval plots {
    variable root $::root
    variable maker "make plots"
    variable colors {#1f5fa8 #c0392b #2e8b3d #e08a10 #7b4ea3 #6b4a2b}
    variable degree \u00b0C
    variable work ""
}

proc plots::fail {message} {
    puts stderr "plots failed: $message"
    exit 1
}

proc plots::is_number {text} {
    expr {[string is double -strict $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}
}

proc plots::near {a b relative} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b)) + 1e-12}
}

proc plots::quote {text} {
    return '[string map {' ''} $text]'
}

# Read the corners of a configuration and its includes
proc plots::read_corners {path} {
    variable root
    set corners {}
    set section ""
    foreach line [split [tempco::read_text [file join $root $path] "configuration"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> section]} {
            if {$section eq "corner"} {
                lappend corners [dict create]
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$section eq "" && $key eq "include"} {
            foreach included [regexp -all -inline {"[^"]*"} $value] {
                lappend corners {*}[plots::read_corners [string trim $included \"]]
            }
        }
        if {$section eq "corner"} {
            set value [string trim [regsub {\s+#.*$} $value ""] \"]
            lset corners end [dict replace [lindex $corners end] $key $value]
        }
    }
    foreach corner $corners {
        foreach key {name vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path has a corner without its $key"
            }
        }
    }
    return $corners
}

# Split one CSV line, with quoted fields
proc plots::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\"" && [string index $line $index+1] eq "\""} {
                append field \"
                incr index
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "an unclosed quote"
    }
    lappend fields $field
    return $fields
}

# Read signoff's values.csv
proc plots::read_values {path} {
    set lines [split [string trimright [tempco::read_text $path "signoff values"] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {plots::csv_fields $line} fields] || [llength $fields] != 5} {
            error "$path line $number is garbled: $line"
        }
        lassign $fields row where value unit netlist
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# Name the corner of a values.csv place, or none for a sample or a statistic
proc plots::place_corner {where} {
    if {[string match "*sample*" $where] || [string first , $where] >= 0} {
        return ""
    }
    return [lindex [split $where " "] 0]
}

# Collect one row's runs, every corner present and every value a number
# Each run is a dict of corner, where, folder and values.
proc plots::row_runs {values row corners} {
    set runs [dict create]
    foreach entry $values {
        if {[dict get $entry row] ne $row} {
            continue
        }
        set where [dict get $entry where]
        set corner [plots::place_corner $where]
        if {$corner eq ""} {
            continue
        }
        set value [dict get $entry value]
        if {![plots::is_number $value]} {
            error "row $row at $where holds \"$value\", not a number, so that run failed"
        }
        if {![dict exists $runs $where]} {
            dict set runs $where [dict create corner $corner where $where \
                folder [string map {" " _ = _} $where] values {}]
        }
        set figures [dict get $runs $where values]
        dict set runs $where values [lappend figures [expr {double($value)}]]
    }
    set ordered {}
    foreach corner $corners {
        set found 0
        dict for {where run} $runs {
            if {[dict get $run corner] eq $corner} {
                lappend ordered $run
                set found 1
            }
        }
        if {!$found} {
            error "values.csv has no $row figure at corner $corner"
        }
    }
    return $ordered
}

# Describe the netlist of one run from its cells.spice
proc plots::netlist {folder} {
    set path [file join $folder cells.spice]
    set extracted {}
    set schematic {}
    set comment ""
    foreach line [split [tempco::read_text $path "cell netlist"] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
            set short [regsub {^pucbandgap_} $cell ""]
            if {[regexp "^\\* $cell, extracted" $comment]} {
                lappend extracted $short
            } else {
                lappend schematic $short
            }
        }
        set comment $line
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "$path defines no cell"
    }
    if {[llength $schematic] == 0} {
        return "extracted circuit"
    }
    if {[llength $extracted] == 0} {
        return "schematic"
    }
    return "extracted [plots::series $extracted], schematic [plots::series $schematic]"
}

proc plots::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Describe the netlist shared by several runs
proc plots::shared_netlist {folders} {
    set descriptions [lsort -unique [lmap folder $folders {plots::netlist $folder}]]
    if {[llength $descriptions] != 1} {
        error "the runs under [file dirname [lindex $folders 0]] mix netlists: [join $descriptions {; }]"
    }
    return [lindex $descriptions 0]
}

# Read a table that ngspice's wrdata wrote with its vector names
proc plots::read_table {path names} {
    set lines [split [tempco::read_text $path "bench output"] \n]
    set rows {}
    set header ""
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$header eq ""} {
            set header $fields
            if {$header ne $names} {
                error "$path starts with \"$header\", expected the columns \"$names\""
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path line $number has [llength $fields] columns, expected [llength $names]"
        }
        foreach field $fields {
            if {![plots::is_number $field]} {
                error "$path line $number holds \"$field\", which is not a number"
            }
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# Read a figure that a bench printed in its log
proc plots::log_figure {path name} {
    set text [tempco::read_text $path "bench log"]
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![plots::is_number $value]} {
        error "$path prints no number for $name"
    }
    return $value
}

proc plots::corner_label {corner args} {
    variable degree
    set parts [list [dict get $corner name]]
    foreach key $args {
        switch -- $key {
            vdd {lappend parts "[dict get $corner vdd] V"}
            temp {lappend parts "[dict get $corner temp] $degree"}
        }
    }
    return [join $parts ", "]
}

proc plots::write_data {name rows} {
    variable work
    set path [file join $work data $name.dat]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.10g $value}] " "]
    }
    close $channel
    return $path
}

# Run one gnuplot script into build/plots
proc plots::draw {name title caption body} {
    variable work
    set picture [file join $work $name.png]
    set script [file join $work $name.gp]
    file delete $picture
    set lines [list \
        "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced" \
        "set output [plots::quote $picture]" \
        "set title [plots::quote $title] font ',10'" \
        "set grid lc rgb '#d8d8d8'" \
        "set border lc rgb '#404040'" \
        "set key box lc rgb '#c0c0c0' opaque" \
        "set bmargin 5" \
        "set label 99 [plots::quote $caption] at screen 0.012, screen 0.03 left font ',8' tc rgb '#505050'"]
    set channel [open $script w]
    fconfigure $channel -encoding utf-8
    puts $channel [join [concat $lines $body] \n]
    close $channel

    # Any message from gnuplot fails the plot, because gnuplot skips bad data with a warning only.
    if {[catch {exec gnuplot $script} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no $picture"
    }
    return $picture
}

proc plots::plot {curves} {
    return "plot [join $curves ", \\\n     "]"
}

proc plots::color {index} {
    variable colors
    return [lindex $colors [expr {$index % [llength $colors]}]]
}

proc plots::caption {source netlist} {
    variable maker
    return "$maker, from $source, $netlist"
}

# Check the trim search at every corner
proc plots::load_tempco {run_folder values corners} {
    set expected {}
    for {set code 0} {$code < $tempco::codes} {incr code} {
        lappend expected $code
    }
    set runs {}
    foreach run [plots::row_runs $values tempco [lmap corner $corners {dict get $corner name}]] {
        set folder [file join $run_folder spec tempco [dict get $run folder]]
        set data [tempco::read_run [file join $folder tempco.dat]]
        set results [tempco::measure_run $data $expected]
        set best [tempco::best $results]
        set log [file join $folder command.log]
        set code [plots::log_figure $log best_code]
        set tc [plots::log_figure $log tc_ppm]
        if {$code != [dict get $best code]} {
            error "$log names best code $code, but tempco.dat gives [dict get $best code]"
        }
        if {![plots::near $tc [lindex [dict get $run values] 0] 1e-3]} {
            error "$log gives $tc ppm/C, but values.csv holds [lindex [dict get $run values] 0]"
        }
        lappend runs [dict merge $run [dict create path $folder data $data results $results \
            best_code [expr {int($code)}] tc_ppm $tc]]
    }
    return $runs
}

# Check the line regulation sweeps at every corner
proc plots::load_linereg {run_folder values corners} {
    set runs {}
    foreach run [plots::row_runs $values line_regulation [lmap corner $corners {dict get $corner name}]] {
        set folder [file join $run_folder spec linereg [dict get $run folder]]
        set path [file join $folder linereg.dat]
        set curves [dict create]
        foreach row [plots::read_table $path {v-sweep code v(vref)}] {
            lassign $row supply code vref
            dict lappend curves [expr {int(round($code))}] [list $supply $vref]
        }
        set spans {}
        dict for {code points} $curves {
            if {[llength $points] != 51 || abs([lindex $points 0 0] - 3.0) > 1e-6 || abs([lindex $points end 0] - 5.5) > 1e-6} {
                error "$path has code $code over [llength $points] points, expected 51 from 3.0 to 5.5 V"
            }
            set vrefs [lmap point $points {lindex $point 1}]
            lappend spans [expr {([tcl::mathfunc::max {*}$vrefs] - [tcl::mathfunc::min {*}$vrefs]) / 2.5 * 1000}]
        }
        set printed [lsort -real [dict get $run values]]
        set spans [lsort -real $spans]
        if {[llength $spans] != [llength $printed]} {
            error "$path holds [llength $spans] codes, but values.csv has [llength $printed] figures at [dict get $run where]"
        }
        foreach span $spans figure $printed {
            if {![plots::near $span $figure 1e-3]} {
                error "$path gives [format %.6g $span] mV/V, but values.csv holds $figure at [dict get $run where]"
            }
        }
        lappend runs [dict merge $run [dict create path $folder curves $curves]]
    }
    return $runs
}

# Check the supply rejection sweeps at every corner
proc plots::load_psr {run_folder values corners} {
    set runs {}
    foreach run [plots::row_runs $values psr_1khz [lmap corner $corners {dict get $corner name}]] {
        set folder [file join $run_folder spec psr [dict get $run folder]]
        set path [file join $folder psr.dat]
        set rows [plots::read_table $path {frequency rejection}]
        if {[llength $rows] != 61 || ![plots::near [lindex $rows 0 0] 10 1e-6] || ![plots::near [lindex $rows end 0] 1e7 1e-6]} {
            error "$path has [llength $rows] points, expected 61 from 10 Hz to 10 MHz"
        }
        set at_1k [lindex $rows 20]
        set printed [lindex [dict get $run values] 0]
        if {![plots::near [lindex $at_1k 0] 1000 1e-6] || ![plots::near [lindex $at_1k 1] $printed 1e-4]} {
            error "$path gives [lindex $at_1k 1] dB at [lindex $at_1k 0] Hz, but values.csv holds $printed dB at 1 kHz"
        }
        lappend runs [dict merge $run [dict create path $folder rows $rows]]
    }
    return $runs
}

# Read a transient that a bench wrote on a 1 us grid from 0 to stop us
proc plots::read_curve {path names stop} {
    set rows [plots::read_table $path $names]
    set count [expr {$stop + 1}]
    if {[llength $rows] != $count || [lindex $rows 0 0] != 0 || ![plots::near [lindex $rows end 0] [expr {$stop * 1e-6}] 1e-6]} {
        error "$path has [llength $rows] points, expected $count from 0 to $stop us"
    }
    return $rows
}

# Check the start-up transients at every corner
proc plots::load_startup {run_folder values corners} {
    set names [lmap corner $corners {dict get $corner name}]
    set peaks [dict create]
    foreach run [plots::row_runs $values startup_iptat_peak $names] {
        dict set peaks [dict get $run where] [tcl::mathfunc::max {*}[dict get $run values]]
    }
    set runs {}
    foreach run [plots::row_runs $values startup_vref_peak $names] {
        set folder [file join $run_folder spec startup [dict get $run folder]]
        set path [file join $folder startup.dat]
        set rows [plots::read_curve $path {time vdd vref iptat1 iptat2} 400]
        if {![dict exists $peaks [dict get $run where]]} {
            error "values.csv has no startup_iptat_peak figure at [dict get $run where]"
        }
        lappend runs [dict merge $run [dict create path $folder rows $rows \
            vref_peak [lindex [dict get $run values] 0] iptat_peak [dict get $peaks [dict get $run where]]]]
    }
    return $runs
}

# Check the brown-out runs
proc plots::load_brownout {run_folder values corners} {
    set runs {}
    foreach run [plots::row_runs $values brownout_recovery [lmap corner $corners {dict get $corner name}]] {
        set folder [file join $run_folder spec brownout [dict get $run folder]]
        set path [file join $folder brownout.dat]
        set rows [plots::read_curve $path {time vdd vref} 1400]
        lappend runs [dict merge $run [dict create path $folder rows $rows \
            recover_us [tcl::mathfunc::max {*}[dict get $run values]]]]
    }
    return $runs
}

# Check the enable runs
proc plots::load_enable {run_folder values corners} {
    set runs {}
    foreach run [plots::row_runs $values enable_settle [lmap corner $corners {dict get $corner name}]] {
        set folder [file join $run_folder spec enable [dict get $run folder]]
        set path [file join $folder enable.dat]
        set rows [plots::read_curve $path {time vdd en vref iptat1 idd} 970]
        lappend runs [dict merge $run [dict create path $folder rows $rows \
            settle_us [tcl::mathfunc::max {*}[dict get $run values]]]]
    }
    return $runs
}

# Check the model draws
# The table of scripts/records.tcl opens with comment lines and a column line, and each row
# holds the draw, the best code with its tempco and VREF, the single-trim code with its
# tempco and VREF, then the drawn offsets.
proc plots::load_draws {path} {
    set names {draw best tc_ppm vref_v trim tc_ppm vref_v}
    set rows {}
    set draws [dict create]
    set header ""
    set number 0
    foreach line [split [tempco::read_text $path "draws table"] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        if {$header eq ""} {
            set header [lrange $fields 0 6]
            if {$header ne $names} {
                error "$path line $number starts with \"$header\", expected the columns \"$names\""
            }
            set width [llength $fields]
            continue
        }
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] columns, expected $width"
        }
        foreach field $fields {
            if {![plots::is_number $field]} {
                error "$path line $number holds \"$field\", which is not a number"
            }
        }
        lassign $fields draw best_code tc_best vref_best single_code tc_single
        foreach code [list $best_code $single_code] {
            if {$code != round($code) || $code < 0 || $code >= $tempco::codes} {
                error "$path line $number names code $code, outside 0 to [expr {$tempco::codes - 1}]"
            }
        }
        if {$tc_best < 0 || $tc_single < 0} {
            error "$path line $number holds a negative tempco"
        }
        if {[dict exists $draws $draw]} {
            error "$path lists draw $draw twice"
        }
        dict set draws $draw 1
        lappend rows [expr {double($tc_best)}]
    }
    if {$header eq ""} {
        error "$path has no column line"
    }
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] draws, too few for a histogram"
    }
    return $rows
}

# Pick a round bin width, about a twentieth of the range
proc plots::bin_width {low high} {
    set span [expr {max($high - $low, 1e-3)}]
    set scale [expr {10.0 ** floor(log10($span / 20.0))}]
    foreach step {1 2 5 10} {
        if {$span / ($step * $scale) <= 25} {
            return [expr {$step * $scale}]
        }
    }
}

proc plots::vref_temperature {runs corners caption} {
    set body [list "set xlabel 'Temperature ($plots::degree)'" "set ylabel 'VREF (V)'" \
        "set xrange \[-40:125\]" "set xtics 20" "set format y '%.4f'" "set key top right" \
        "set offsets 0, 0, graph 0.4, graph 0.05"]
    set curves {}
    foreach run $runs corner $corners {
        set index [llength $curves]
        set code [dict get $run best_code]
        set path [plots::write_data vref_temperature_[dict get $run folder] \
            [lmap row [dict get [dict get $run data] $code] {lrange $row 0 1}]]
        lappend curves "[plots::quote $path] using 1:2 with lines lw 2 lc rgb '[plots::color $index]' title [plots::quote "[plots::corner_label $corner vdd], code $code, [format %.1f [dict get $run tc_ppm]] ppm/$plots::degree"]"
    }
    lappend body [plots::plot $curves]
    plots::draw vref_temperature "VREF against temperature at the best trim code" $caption $body
}

proc plots::vref_code {runs corners caption} {
    set body [list "set xlabel 'Trim code'" "set ylabel 'VREF at 27 $plots::degree (V)'" \
        "set xrange \[-0.5:31.5\]" "set xtics 4" "set format y '%.3f'" "set key top left"]
    set curves {}
    foreach run $runs corner $corners {
        set index [expr {[llength $curves] / 2}]
        set rows [lmap result [dict get $run results] {list [dict get $result code] [dict get $result vref]}]
        set path [plots::write_data vref_code_[dict get $run folder] $rows]
        set best [plots::write_data vref_code_best_[dict get $run folder] [list [lindex $rows [dict get $run best_code]]]]
        lappend curves "[plots::quote $path] using 1:2 with linespoints lw 1.5 pt 7 ps 0.5 lc rgb '[plots::color $index]' title [plots::quote [plots::corner_label $corner vdd]]" \
            "[plots::quote $best] using 1:2 with points pt 6 ps 1.8 lw 1.5 lc rgb '[plots::color $index]' notitle"
    }
    lappend curves "NaN with points pt 6 ps 1.8 lw 1.5 lc rgb '#404040' title 'best code'"
    lappend body [plots::plot $curves]
    plots::draw vref_code "VREF at 27 $plots::degree against trim code" $caption $body
}

proc plots::vref_supply {runs corners caption} {
    set dashes {0 3 16 1 31 2}
    set body [list "set xlabel 'Supply (V)'" "set ylabel 'VREF change from 3.0 V (mV)'" \
        "set xrange \[3.0:5.5\]" "set key outside right top"]
    set curves {}
    set index 0
    foreach run $runs corner $corners {
        dict for {code points} [dict get $run curves] {
            set start [lindex $points 0 1]
            set path [plots::write_data vref_supply_[dict get $run folder]_code$code \
                [lmap point $points {list [lindex $point 0] [expr {([lindex $point 1] - $start) * 1000}]}]]
            set title [expr {$code == 16 ? [plots::quote [dict get $corner name]] : "notitle"}]
            if {$title ne "notitle"} {
                set title "title $title"
            }
            set dash [expr {[dict exists $dashes $code] ? [dict get $dashes $code] : 4}]
            lappend curves "[plots::quote $path] using 1:2 with lines lw 1.5 dt $dash lc rgb '[plots::color $index]' $title"
        }
        incr index
    }
    dict for {code dash} $dashes {
        lappend curves "NaN with lines lw 1.5 dt $dash lc rgb '#404040' title 'code $code'"
    }
    lappend body [plots::plot $curves]
    plots::draw vref_supply "VREF against supply at 27 $plots::degree" $caption $body
}

proc plots::psr_frequency {runs corners caption} {
    set body [list "set xlabel 'Frequency (Hz)'" "set ylabel 'PSR (dB)'" "set logscale x" \
        "set xrange \[10:1e7\]" "set format x '%.0s%c'" "set mxtics 10" "set key bottom left"]
    set curves {}
    foreach run $runs corner $corners {
        set index [llength $curves]
        set path [plots::write_data psr_[dict get $run folder] [dict get $run rows]]
        lappend curves "[plots::quote $path] using 1:2 with lines lw 2 lc rgb '[plots::color $index]' title [plots::quote "[plots::corner_label $corner temp], [format %.1f [lindex [dict get $run values] 0]] dB at 1 kHz"]"
    }
    lappend body [plots::plot $curves]
    plots::draw psr_frequency "Supply rejection at VREF, 3.3 V supply" $caption $body
}

proc plots::startup {runs caption} {
    variable degree

    # Choose tt at -40 C at both supply ends and the run with the highest VREF
    set chosen {}
    set highest [lindex $runs 0]
    foreach run $runs {
        if {[dict get $run corner] eq "tt" && [string match "*temp=-40 *" "[dict get $run where] "]} {
            lappend chosen $run
        }
        if {[dict get $run vref_peak] > [dict get $highest vref_peak]} {
            set highest $run
        }
    }
    if {$highest ni $chosen} {
        lappend chosen $highest
    }
    set body [list "set xlabel 'Time (us)'" "set ylabel 'Voltage (V)'" "set y2label 'iptat1 (uA)'" \
        "set xrange \[0:150\]" "set yrange \[0:6\]" "set y2range \[0:3\]" "set ytics nomirror" "set y2tics" \
        "set key top right"]
    set curves {}
    foreach run $chosen {
        set color [plots::color [expr {[llength $curves] / 3}]]
        set path [plots::write_data startup_[dict get $run folder] \
            [lmap row [dict get $run rows] {list [expr {[lindex $row 0] * 1e6}] [lindex $row 1] [lindex $row 2] [lindex $row 3]}]]
        regexp {temp=(\S+) vdd=(\S+)} [dict get $run where] -> temperature supply
        set label "[dict get $run corner], $temperature $degree, $supply V"
        lappend curves "[plots::quote $path] using 1:3 with lines lw 2 lc rgb '$color' title [plots::quote [format "VREF, %s, peak %.3f V" $label [dict get $run vref_peak]]]"
        lappend curves "[plots::quote $path] using 1:4 axes x1y2 with lines lw 1 dt 3 lc rgb '$color' title [plots::quote [format "iptat1, peak %.2f times final" [dict get $run iptat_peak]]]"
        lappend curves "[plots::quote $path] using 1:2 with lines lw 1 dt 2 lc rgb '$color' notitle"
    }
    lappend body [plots::plot $curves]
    return [list [plots::draw startup "Start-up from a 10 us supply ramp, code 16 (dashed: VDD)" $caption $body] \
        [lmap run $chosen {dict get $run where}]]
}

# Pick the run with the largest figure under a key
proc plots::slowest {runs key} {
    set slowest [lindex $runs 0]
    foreach run $runs {
        if {[dict get $run $key] > [dict get $slowest $key]} {
            set slowest $run
        }
    }
    return $slowest
}

# Draw the slowest brown-out run
proc plots::brownout {runs caption} {
    variable degree
    set slowest [plots::slowest $runs recover_us]
    regexp {temp=(\S+) vdd=(\S+)} [dict get $slowest where] -> temperature supply
    set path [plots::write_data brownout \
        [lmap row [dict get $slowest rows] {list [expr {[lindex $row 0] * 1e6}] [lindex $row 1] [lindex $row 2]}]]
    set body [list "set xlabel 'Time (us)'" "set ylabel 'Voltage (V)'" "set xrange \[0:1400\]" \
        "set yrange \[0:*\]" "set key top right" \
        [plots::plot [list \
            "[plots::quote $path] using 1:3 with lines lw 2 lc rgb '[plots::color 0]' title [plots::quote [format "VREF, back within 1 %% in %.1f us at worst" [dict get $slowest recover_us]]]" \
            "[plots::quote $path] using 1:2 with lines lw 1 dt 2 lc rgb '[plots::color 1]' title 'VDD'"]]]
    plots::draw brownout "Dips to 0.8 V and 2.0 V for 2 us and 20 us, [dict get $slowest corner], $temperature $degree, $supply V" $caption $body
    return [dict get $slowest where]
}

# Draw the enable run with the slowest start from en
proc plots::enable {runs caption} {
    variable degree
    set slowest [plots::slowest $runs settle_us]
    regexp {temp=(\S+) vdd=(\S+)} [dict get $slowest where] -> temperature supply
    set path [plots::write_data enable \
        [lmap row [dict get $slowest rows] {list [expr {[lindex $row 0] * 1e6}] [lindex $row 1] [lindex $row 2] [lindex $row 3] [lindex $row 4]}]]
    set body [list "set xlabel 'Time (us)'" "set ylabel 'Voltage (V)'" "set y2label 'iptat1 (uA)'" \
        "set xrange \[0:970\]" "set yrange \[0:6\]" "set y2range \[0:3\]" "set ytics nomirror" "set y2tics" \
        "set key top right" \
        [plots::plot [list \
            "[plots::quote $path] using 1:4 with lines lw 2 lc rgb '[plots::color 0]' title [plots::quote [format "VREF, within 1 %% %.1f us after en rises" [dict get $slowest settle_us]]]" \
            "[plots::quote $path] using 1:5 axes x1y2 with lines lw 1 dt 3 lc rgb '[plots::color 0]' title 'iptat1'" \
            "[plots::quote $path] using 1:3 with lines lw 1 lc rgb '[plots::color 1]' title 'en'" \
            "[plots::quote $path] using 1:2 with lines lw 1 dt 2 lc rgb '[plots::color 2]' title 'VDD'"]]]
    plots::draw enable "Power-down and enable, [dict get $slowest corner], $temperature $degree, $supply V" $caption $body
    return [dict get $slowest where]
}

proc plots::tempco_histogram {values path} {
    variable degree
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set median [lindex $sorted [expr {$count / 2}]]
    set worst [lindex $sorted end]
    set width [plots::bin_width [lindex $sorted 0] $worst]
    set bins [dict create]
    foreach value $sorted {
        dict incr bins [expr {int(floor($value / $width))}]
    }
    set rows [lmap bin [lsort -integer [dict keys $bins]] {list [expr {($bin + 0.5) * $width}] [dict get $bins $bin]}]
    set data [plots::write_data tempco_histogram $rows]
    set body [list "set xlabel 'Tempco after best trim (ppm/$degree)'" "set ylabel 'Draws'" \
        "set yrange \[0:*\]" "set boxwidth $width absolute" "set style fill solid 0.6 border lc rgb '#1f3f68'" \
        "set key top right" \
        "plot [plots::quote $data] using 1:2 with boxes lc rgb '[plots::color 0]' title [plots::quote [format "%d draws, median %.1f, worst %.1f ppm/%s" $count $median $worst $degree]]"]
    plots::draw tempco_histogram "Tempco after best trim over $count model draws" \
        [plots::caption "model draws in $path" "model"] $body
}

# Render a block with KLayout, then frame it with gnuplot
proc plots::block_layout {block gds} {
    variable work
    set macro [file join $work ${block}_layout.py]
    set raw [file join $work ${block}_layout_raw.png]
    set props [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    if {![file exists $props]} {
        error "no KLayout layer properties at $props"
    }
    set channel [open $macro w]
    puts $channel [join {
        "import pya"
        ""
        "# Fit the drawn block into the picture with a margin"
        "view = pya.LayoutView()"
        "view.load_layout(gds, 0)"
        "view.load_layer_props(props)"
        "view.max_hier()"
        "view.set_config('background-color', '#ffffff')"
        "view.set_config('grid-visible', 'false')"
        "view.set_config('text-visible', 'false')"
        "box = view.active_cellview().cell.dbbox()"
        "print('size %.2f %.2f' % (box.width(), box.height()))"
        "margin = 0.04 * max(box.width(), box.height())"
        "box = box.enlarged(margin, margin)"
        ""
        "# Shape the image like the block, with long pixels on its long side"
        "long = int(long)"
        "width = max(120, int(long * min(1.0, box.width() / box.height())))"
        "height = max(120, int(long * min(1.0, box.height() / box.width())))"
        "print('image %d %d' % (width, height))"
        "scale = max(box.width() / width, box.height() / height)"
        "center = box.center()"
        "target = pya.DBox(center.x - scale * width / 2, center.y - scale * height / 2,"
        "                  center.x + scale * width / 2, center.y + scale * height / 2)"
        ""
        "# Save it and report the box in um"
        "view.save_image_with_options(out, width, height, 0, 1, 0, target, False)"
        "print('box %.4f %.4f %.4f %.4f' % (target.left, target.bottom, target.right, target.top))"
    } \n]
    close $channel

    file delete $raw
    if {[catch {exec klayout -zz -rd gds=$gds -rd props=$props -rd out=$raw -rd long=900 \
            -r $macro 2>@1} output]} {
        error "klayout failed on $macro: $output"
    }
    if {![regexp -line {^box (\S+) (\S+) (\S+) (\S+)$} $output -> left bottom right top] ||
            ![regexp -line {^image (\S+) (\S+)$} $output -> width height] ||
            ![regexp -line {^size (\S+) (\S+)$} $output -> block_width block_height] || ![file exists $raw]} {
        error "klayout rendered no $block block: $output"
    }
    # Center the frame, whose height sets its width at one um a unit on both axes
    set step [expr {($right - $left) / $width}]
    set frame [expr {min(0.9, 0.78 * 400 * ($right - $left) / ($top - $bottom) / 640)}]
    set body [list "set xlabel 'x (um)'" "set ylabel 'y (um)'" "set size ratio -1" \
        "set xrange \[$left:$right\]" "set yrange \[$bottom:$top\]" "unset key" \
        "set lmargin at screen [expr {0.5 - $frame / 2}]" "set rmargin at screen [expr {0.5 + $frame / 2}]" \
        "set tmargin at screen 0.92" "set bmargin at screen 0.14" \
        "plot [plots::quote $raw] binary filetype=png dx=$step dy=$step origin=([expr {$left + $step / 2}],[expr {$bottom + $step / 2}]) with rgbimage"]
    set size [format "%.1f x %.1f um" $block_width $block_height]
    return [plots::draw ${block}_layout "pucbandgap_$block as drawn, $size" \
        [plots::caption "make layout ($gds)" "drawn layout"] $body]
}

# Read the arguments
fconfigure stdout -buffering line
set config signoff/pucbandgap.toml
set out doc
set usage "usage: tclsh scripts/plots.tcl ?-config CONFIG? ?-out FOLDER? DRAWS_TABLE"
set arguments $argv
while {[llength $arguments] > 1} {
    set arguments [lassign $arguments option value]
    switch -- $option {
        -config {set config $value}
        -out {set out $value}
        default {plots::fail $usage}
    }
}
if {[llength $arguments] != 1} {
    plots::fail $usage
}
set draws [lindex $arguments 0]
set draws_path [file normalize $draws]
if {[auto_execok gnuplot] eq ""} {
    plots::fail "gnuplot is not installed; make plots installs it"
}

cd $root
set name [file rootname [file tail $config]]
set run_folder [file join build signoff $name]
set plots::work [file join build plots]
set blocks {core bias startup trim enable}
set source "signoff run $config"

# Check every input before any plot
if {[catch {
    set corners [plots::read_corners $config]
    set corner_names [lmap corner $corners {dict get $corner name}]
    set values [plots::read_values [file join $run_folder spec values.csv]]
    set present [lsort -unique [lmap entry $values {plots::place_corner [dict get $entry where]}]]
    foreach corner $corner_names {
        if {$corner ni $present} {
            error "values.csv has no figure at corner $corner, so $run_folder is not a whole run of $config"
        }
    }
    foreach corner $present {
        if {$corner ne "" && $corner ni $corner_names} {
            error "values.csv has figures at corner $corner, which $config does not name"
        }
    }
    puts "plots: reading $run_folder, corners [join $corner_names {, }]"

    set tempco_runs [plots::load_tempco $run_folder $values $corners]
    set linereg_runs [plots::load_linereg $run_folder $values $corners]
    set psr_runs [plots::load_psr $run_folder $values $corners]
    set startup_runs [plots::load_startup $run_folder $values $corners]
    set brownout_runs [plots::load_brownout $run_folder $values $corners]
    set enable_runs [plots::load_enable $run_folder $values $corners]
    set draw_values [plots::load_draws $draws_path]
    foreach block $blocks {
        set gds [file join build layout pucbandgap_$block.gds]
        if {![file exists $gds]} {
            error "no $block layout at $gds; run make layout"
        }
    }

    set netlists [dict create]
    foreach {bench runs} [list tempco $tempco_runs linereg $linereg_runs psr $psr_runs startup $startup_runs brownout $brownout_runs enable $enable_runs] {
        dict set netlists $bench [plots::shared_netlist [lmap run $runs {dict get $run path}]]
    }
} message]} {
    plots::fail $message
}

# Draw into build/plots
file delete -force $plots::work
file mkdir [file join $plots::work data]
if {[catch {
    set tempco_caption [plots::caption $source [dict get $netlists tempco]]

    plots::vref_temperature $tempco_runs $corners $tempco_caption
    puts "plots: vref_temperature.png, best codes [join [lmap run $tempco_runs {format %s=%d [dict get $run corner] [dict get $run best_code]}] {, }]"

    plots::vref_supply $linereg_runs $corners [plots::caption $source [dict get $netlists linereg]]
    puts "plots: vref_supply.png, codes [join [dict keys [dict get [lindex $linereg_runs 0] curves]] {, }] at [llength $linereg_runs] corners"

    plots::psr_frequency $psr_runs $corners [plots::caption $source [dict get $netlists psr]]
    puts "plots: psr_frequency.png, [llength $psr_runs] corners from 10 Hz to 10 MHz"

    lassign [plots::startup $startup_runs [plots::caption $source [dict get $netlists startup]]] picture shown
    puts "plots: startup.png, [join $shown {, }]"

    plots::vref_code $tempco_runs $corners $tempco_caption
    puts "plots: vref_code.png, codes 0 to [expr {$tempco::codes - 1}] at [llength $tempco_runs] corners"

    plots::tempco_histogram $draw_values $draws
    puts "plots: tempco_histogram.png, [llength $draw_values] draws from $draws"

    set shown [plots::brownout $brownout_runs [plots::caption $source [dict get $netlists brownout]]]
    puts "plots: brownout.png, $shown"

    set shown [plots::enable $enable_runs [plots::caption $source [dict get $netlists enable]]]
    puts "plots: enable.png, $shown"

    foreach block $blocks {
        set gds [file join build layout pucbandgap_$block.gds]
        plots::block_layout $block $gds
        puts "plots: ${block}_layout.png, from $gds"
    }
} message]} {
    plots::fail $message
}

# Copy the whole set into place
set names {vref_temperature vref_supply psr_frequency startup brownout enable vref_code tempco_histogram
    core_layout bias_layout startup_layout trim_layout enable_layout}
file mkdir $out
foreach picture $names {
    file copy -force [file join $plots::work $picture.png] [file join $out $picture.png]
}
puts "plots: wrote [llength $names] pictures into $out"
