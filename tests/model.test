# Model tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_lib.tcl]

set sigmas {mm_vos 0.5e-3 mm_k3 0.004 mm_ratio 0.003 mm_is 0.01 mm_rho 0.002 mm_kp1 0.01 mm_kp2 0.02}

proc fresh_folder {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Mismatch draws
test draws-repeat {a seed gives the same draws every time} -body {
    expr {[model::draws $sigmas 50 7] eq [model::draws $sigmas 50 7]}
} -result 1

test draws-seed {another seed gives other draws} -body {
    expr {[model::draws $sigmas 50 7] eq [model::draws $sigmas 50 8]}
} -result 0

test draws-order {the order of the sigma dict does not change the draws} -body {
    set reversed [dict create]
    foreach name [lreverse [dict keys $sigmas]] {
        dict set reversed $name [dict get $sigmas $name]
    }
    set first [model::draws $sigmas 20 3]
    set second [model::draws $reversed 20 3]
    set same 1
    foreach a $first b $second {
        dict for {name value} $a {
            if {$value != [dict get $b $name]} {
                set same 0
            }
        }
    }
    set same
} -result 1

test draws-sigma {1000 draws have each asked sigma within 5 % and a mean within 0.1 sigma} -body {
    set draws [model::draws $sigmas 1000 1]
    set outside {}
    dict for {name sigma} $sigmas {
        set values [lmap draw $draws {dict get $draw $name}]
        set mean [expr {[tcl::mathop::+ {*}$values] / 1000.0}]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        set measured [expr {sqrt($sum / 999.0)}]
        if {abs($measured / $sigma - 1) > 0.05 || abs($mean) > 0.1 * $sigma} {
            lappend outside $name
        }
    }
    set outside
} -result {}

test draws-groups {a group left out of the sigma dict is never altered} -body {
    lsort -unique [concat {*}[lmap draw [model::draws {mm_vos 1e-3 mm_rho 0.01} 10 1] {dict keys $draw}]]
} -result {mm_rho mm_vos}

test draws-unknown {an unknown mismatch group fails} -body {
    catch {model::draws {mm_vbe 1e-3} 10 1} message
    set message
} -match glob -result {unknown mismatch group mm_vbe*}

# Single trim
proc made_up_results {pairs} {
    set results {}
    foreach {code vref} $pairs {
        lappend results [dict create code $code vref $vref tc_ppm 20.0 i1_min 1e-6 runs 1]
    }
    return $results
}

test trim-below {the nearest code below the target wins, whichever way the table is listed} -body {
    set table {3 1.1950 4 1.1990 5 1.2025}
    list [dict get [model::single_trim [made_up_results $table] 1.2000] code] \
        [dict get [model::single_trim [lreverse [made_up_results $table]] 1.2000] code]
} -result {4 4}

test trim-above {the nearest code above the target wins, whichever way the table is listed} -body {
    set table {3 1.1950 4 1.1990 5 1.2025}
    list [dict get [model::single_trim [made_up_results $table] 1.2015] code] \
        [dict get [model::single_trim [lreverse [made_up_results $table]] 1.2015] code]
} -result {5 5}

test trim-tie {a tie goes to the lower code} -body {
    set table {9 1.21875 8 1.1875}
    dict get [model::single_trim [made_up_results $table] 1.203125] code
} -result 8

# Damaged model output
proc draws_row {temp draw vref} {
    set row [list $temp $draw]
    for {set code 0} {$code < 32} {incr code} {
        lappend row $vref 1e-6
    }
    return [join $row " "]
}

test damaged-nan {a nan in the draws output fails with its line} -body {
    set folder [fresh_folder model_nan]
    set rows [list [draws_row -40 0 1.2] [draws_row -35 0 1.2]]
    lset rows 1 [regsub { 1\.2 } [lindex $rows 1] { nan }]
    set path [write_text [file join $folder draws.dat] [join $rows \n]\n]
    catch {model::read_draws $path 1} message
    set message
} -cleanup {
    file delete -force $folder
} -match glob -result {*line 2 holds "nan"*}

test damaged-ragged {a draws row missing a column fails with its line} -body {
    set folder [fresh_folder model_ragged]
    set rows [list [draws_row -40 0 1.2] [lrange [draws_row -35 0 1.2] 0 end-1]]
    set path [write_text [file join $folder draws.dat] [join $rows \n]\n]
    catch {model::read_draws $path 1} message
    set message
} -cleanup {
    file delete -force $folder
} -match glob -result {*line 2 has 65 columns, expected 66*}

test damaged-draw {an output that lacks a draw fails} -body {
    set folder [fresh_folder model_lacks]
    set path [write_text [file join $folder draws.dat] [draws_row 27 0 1.2]\n]
    catch {model::read_draws $path 2} message
    set message
} -cleanup {
    file delete -force $folder
} -match glob -result {*lacks draw 1}

test damaged-short {a draw cut off before the sweep ends fails} -body {
    set folder [fresh_folder model_short]
    set rows {}
    foreach temp {-40 -35 -30 27} {
        lappend rows [draws_row $temp 0 1.2]
    }
    set path [write_text [file join $folder draws.dat] [join $rows \n]\n]
    set run [lindex [model::read_draws $path 1] 0]
    catch {model::draw_figures $run 1.2} message
    set message
} -cleanup {
    file delete -force $folder
} -match glob -result {code 0 has 3 temperature points*}

# Model in openvaf and ngspice
test compile-broken {an openvaf failure names the file} -body {
    set folder [fresh_folder model_broken]
    set va [write_text [file join $folder broken.va] "module broken(a);\n  electrical a\nendmodule\n"]
    catch {model::compile $va [file join $folder broken.osdi]} message
    set message
} -cleanup {
    file delete -force $folder
} -match glob -result {openvaf failed on *broken.va*}

test run-error {an ngspice error fails the run} -body {
    set folder [fresh_folder model_error]
    set deck [write_text [file join $folder error.sp] \
        "model error\nnbandgap vdd 0 vref i1 i2 t4 t3 t2 t1 t0 pucbandgap_fit\n.control\nop\n.endc\n.end\n"]
    catch {model::run $deck [file join $folder error.log]} message
    set message
} -cleanup {
    file delete -force $folder
} -match glob -result {ngspice*}

# The equation at 27 C, where VBE2 is vbe_ref at no pair offset
proc card_vref {code {vos 0.0}} {
    set rho 27.0
    foreach bit {4 3 2 1 0} step {2.0 1.0 0.5 0.25 0.125} {
        if {($code >> $bit) & 1} {
            set rho [expr {$rho + $step}]
        }
    }
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set loop [expr {$vt * 1.386294361 + $vos}]
    return [expr {0.68 + $vt * log($loop / ($loop - $vos)) + 0.5 * $rho * $loop}]
}

test sweep-card {the made-up card gives its equation at codes 0, 16 and 31, read as a tempco run} -body {
    set folder [fresh_folder model_sweep]
    puts "model: compiling and sweeping the made-up card"
    set osdi [model::compile [file join $root model pucbandgap.va] [file join $folder pucbandgap.osdi]]
    set header [model::header tt 3.3 [file join $folder header.spice]]
    set results [model::sweep $header [file join $cases model_card.mod] $osdi {0 16 31} $folder sweep]
    set errors {}
    foreach result $results {
        lappend errors [expr {abs([dict get $result vref] - [card_vref [dict get $result code]]) < 10e-6}]
    }
    list [lmap result $results {dict get $result code}] $errors [dict get [tempco::best $results] code]
} -cleanup {
    file delete -force $folder
} -result {{0 16 31} {1 1 1} 16}

test draws-card {an mm_vos draw moves VREF at 27 C by k3 rho mm_vos and VBE2's share at every code} -body {
    set folder [fresh_folder model_draws]
    puts "model: running two draws of the made-up card"
    set osdi [model::compile [file join $root model pucbandgap.va] [file join $folder pucbandgap.osdi]]
    set header [model::header tt 3.3 [file join $folder header.spice]]
    set draws {{mm_vos 0.0} {mm_vos 1e-3}}
    set figures [model::run_draws $header [file join $cases model_card.mod] $osdi $draws \
        [card_vref 16] $folder draws]
    lassign [model::read_draws [file join $folder draws.dat] 2] plain moved
    set wrong {}
    for {set code 0} {$code < 32} {incr code} {
        set shift [expr {[lindex [tempco::room_row [dict get $moved $code]] 1] - [lindex [tempco::room_row [dict get $plain $code]] 1]}]
        set expected [expr {[card_vref $code 1e-3] - [card_vref $code]}]
        if {abs($shift - $expected) > 1e-6} {
            lappend wrong $code
        }
    }
    list $wrong [dict get [lindex $figures 0] best_code] [dict get [lindex $figures 0] trim_code]
} -cleanup {
    file delete -force $folder
} -result {{} 16 16}

test enable-card {the made-up card turns VREF and the PTAT outputs off with en low and gives its equation with en high} -body {
    set folder [fresh_folder model_enable]
    puts "model: running the made-up card with en low, then high"
    set osdi [model::compile [file join $root model pucbandgap.va] [file join $folder pucbandgap.osdi]]
    set header [model::header tt 3.3 [file join $folder header.spice]]
    set deck [write_text [file join $folder enable.sp] [join [list "model enable" \
        ".include \"$header\"" ".include \"[file join $cases model_card.mod]\"" \
        "vsupply vdd 0 3.3" "ven drive 0 0" "ren drive en 10k" \
        "rtrim4 vdd t4 10k" "rtrim3 0 t3 10k" "rtrim2 0 t2 10k" "rtrim1 0 t1 10k" "rtrim0 0 t0 10k" \
        "nbandgap vdd 0 vref i1 i2 t4 t3 t2 t1 t0 en pucbandgap_fit" \
        "vsense1 i1 0 0" "vsense2 i2 0 0" \
        ".control" "pre_osdi $osdi" \
        "op" "set low_vref = \$&v(vref)" "set low_i1 = \$&i(vsense1)" \
        "alter ven dc=3.3" "op" "set high_vref = \$&v(vref)" "set high_i1 = \$&i(vsense1)" \
        "echo \"enable: \$low_vref \$low_i1 \$high_vref \$high_i1\"" ".endc" ".end"] \n]\n]
    model::run $deck [file join $folder enable.log]
    set channel [open [file join $folder enable.log]]
    set log [read $channel]
    close $channel
    if {![regexp {enable: (\S+) (\S+) (\S+) (\S+)} $log -> low_vref low_i1 high_vref high_i1]} {
        error "the enable deck printed no figures"
    }
    list [expr {abs($low_vref) < 1e-3}] [expr {abs($low_i1) < 1e-9}] \
        [expr {abs($high_vref - [card_vref 16]) < 10e-6}] [expr {$high_i1 > 0.5e-6}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

cleanupTests
