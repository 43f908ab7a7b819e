# Model fit tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_fit_lib.tcl]

# Make a diode curve
# VBE(T) = VG0 + (T/T0)(VBE0 - VG0) - XTI VT ln(T/T0) + C2 dT^2 on the fit's grid.
proc diode_curve {vg0 vbe0 xti {c2 0.0}} {
    set temps [modelfit::temperatures]
    set values [lmap celsius $temps {
        set ratio [expr {($celsius + 273.15) / $modelfit::tref}]
        set delta [modelfit::delta $celsius]
        expr {$vg0 + $ratio * ($vbe0 - $vg0) - $xti * [modelfit::vt $celsius] * log($ratio) + $c2 * $delta * $delta}
    }]
    return [list $temps $values]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Make a resistor string
# 55 fixed units and segments of 4, 2, 1, 0.5 and 0.25 units, each shunted by its
# switch (ron, in units) when its bit is 0. R1 is 2 units. The fixed units may drift
# against the others by drift per K. Returns the measured dict and the expected terms.
proc string_case {unit tc1 tc2 ron {drift 0.0}} {
    set segments {4 2 1 0.5 0.25}
    set measured [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set measured $code [lmap celsius [modelfit::temperatures] {
            set delta [modelfit::delta $celsius]
            set scale [expr {$unit * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
            set r2 [expr {55 * (1 + $drift * $delta)}]
            foreach segment $segments bit [modelfit::bits $code] {
                set r2 [expr {$r2 + ($bit ? $segment : $segment * $ron / ($segment + $ron))}]
            }
            list $celsius [expr {2 * $scale}] [expr {$r2 / 2}]
        }]
    }
    set base 27.5
    set steps {}
    foreach segment $segments {
        set shunted [expr {$segment * $ron / ($segment + $ron)}]
        set base [expr {$base + $shunted / 2}]
        lappend steps [expr {($segment - $shunted) / 2}]
    }
    return [list $measured $base $steps]
}

# Damaged copies of the recorded pnp case
proc damaged_case {name edit} {
    global cases
    set lines [split [string trimright [tempco::read_text [file join $cases model_pnp_tt.dat] case] \n] \n]
    set lines [{*}$edit $lines]
    return [makeFile [join $lines \n] $name]
}

proc replace_field {line index value} {
    set fields [regexp -all -inline {\S+} $line]
    join [lreplace $fields $index $index {*}$value] " "
}

# Diode curves
test vbe-known {a diode curve made with VG0 1.17 V and XTI 3.5 gives them back} -body {
    puts "model_fit tests: diode curve fits"
    lassign [diode_curve 1.17 0.68 3.5] temps values
    set fit [dict get [modelfit::fit_vbe $temps $values] params]
    list [within [dict get $fit vbe_vg0] 1.17 1e-4] [within [dict get $fit vbe_xti] 3.5 1e-3] \
        [within [dict get $fit vbe_ref] 0.68 1e-6]
} -result {1 1 1}

test vbe-other {a second diode curve with a square term gives its own values back} -body {
    lassign [diode_curve 1.21 0.64 4.3 -1.5e-7] temps values
    set fit [modelfit::fit_vbe $temps $values]
    set params [dict get $fit params]
    list [within [dict get $params vbe_vg0] 1.21 1e-4] [within [dict get $params vbe_xti] 4.3 1e-3] \
        [within [dict get $params vbe_c2] -1.5e-7 1e-10] [expr {[modelfit::largest [dict get $fit residuals]] < 1e-9}]
} -result {1 1 1 1}

test dvbe-cubic {a dVBE curve made as VT times a cubic gives its coefficients back} -body {
    set temps [modelfit::temperatures]
    set known [dict create dvbe_a0 1.4 dvbe_a1 2e-5 dvbe_a2 -3e-8 dvbe_a3 4e-10]
    set values [lmap celsius $temps {modelfit::dvbe $known $celsius}]
    set fit [dict get [modelfit::fit_dvbe $temps $values] params]
    list [within [dict get $fit dvbe_a0] 1.4 1e-9] [within [dict get $fit dvbe_a1] 2e-5 1e-12] \
        [within [dict get $fit dvbe_a2] -3e-8 1e-14] [within [dict get $fit dvbe_a3] 4e-10 1e-16]
} -result {1 1 1 1}

# Resistor string
test string-steps {a string with switch resistance gives its base and steps back} -body {
    puts "model_fit tests: resistor string fits"
    lassign [string_case 17e3 -1e-3 2e-6 0.027] measured base steps
    set fit [modelfit::fit_string $measured]
    set params [dict get $fit params]
    set found [list [within [dict get $params rho_base_a0] $base 1e-9]]
    foreach bit {4 3 2 1 0} step $steps {
        lappend found [within [dict get $params rho_b${bit}_a0] $step 1e-9]
    }
    lappend found [within [dict get $params r1_a0] 34e3 1e-6] [within [dict get $params r1_a1] -1e-3 1e-12] \
        [within [dict get $params r1_a2] 2e-6 1e-14]
} -result {1 1 1 1 1 1 1 1 1}

test string-drift {a drift of the fixed units shows in the base term alone} -body {
    lassign [string_case 17e3 -1e-3 2e-6 0.027 5e-6] measured base steps
    set params [dict get [modelfit::fit_string $measured] params]
    list [within [dict get $params rho_base_a1] [expr {55 * 5e-6 / 2}] 1e-12] \
        [within [dict get $params rho_base_a2] 0.0 1e-14] [within [dict get $params rho_b4_a1] 0.0 1e-12]
} -result {1 1 1}

test string-code {the string model reads code 16 as the base plus the bit 4 step} -body {
    lassign [string_case 17e3 0 0 0.027] measured base steps
    set params [dict get [modelfit::fit_string $measured] params]
    within [modelfit::rho $params 16 27.0] [expr {$base + [lindex $steps 0]}] 1e-9
} -result 1

# Damaged block outputs
test damaged-missing {a missing block output fails with its path} -body {
    puts "model_fit tests: damaged outputs"
    catch {modelfit::read_pnp [file join $cases model_pnp_absent.dat]} message
    string match "no block output at *model_pnp_absent.dat" $message
} -result 1

test damaged-text {a text field fails with its line} -body {
    set path [damaged_case pnp_text.dat {apply {{lines} {
        lset lines 5 [replace_field [lindex $lines 5] 2 volts]
        return $lines
    }}}]
    catch {modelfit::read_pnp $path} message
    string match "*line 6 holds \"volts\", which is not a number" $message
} -result 1

test damaged-column {a row missing a column fails with its line} -body {
    set path [damaged_case pnp_column.dat {apply {{lines} {
        lset lines 9 [replace_field [lindex $lines 9] 4 {}]
        return $lines
    }}}]
    catch {modelfit::read_pnp $path} message
    string match "*line 10 has 9 columns, expected 10 (*" $message
} -result 1

test damaged-nan {a nan fails with its line} -body {
    set path [damaged_case pnp_nan.dat {apply {{lines} {
        lset lines 20 [replace_field [lindex $lines 20] 1 nan]
        return $lines
    }}}]
    catch {modelfit::read_pnp $path} message
    string match "*line 21 holds \"nan\", which is not a number" $message
} -result 1

test damaged-temperature {an output that lacks one temperature fails} -body {
    set path [damaged_case pnp_short.dat {apply {{lines} {lreplace $lines 12 12}}}]
    catch {modelfit::read_pnp $path} message
    string match "*lacks the pnp block at 10.0 C" $message
} -result 1

test damaged-code {a string output that lacks a code fails} -body {
    set rows {}
    foreach code {0 1 2} {
        foreach celsius [modelfit::temperatures] {
            lappend rows [concat $celsius $code [lrepeat 8 0.5]]
        }
    }
    set path [makeFile [join $rows \n] string_codes.dat]
    catch {modelfit::read_string $path} message
    string match "*string_codes.dat lacks code 3" $message
} -result 1

# Line regulation of known supply steps
# VREF rises 1 mV at code 0 and 2 mV at code 31 over 3.0 to 5.5 V while nb stays put,
# so the mean slope is 0.6 mV/V; the rows come in falling supply order too.
proc supply_case {name order} {
    set rows {}
    foreach code {0 31} rise {1e-3 2e-3} {
        set levels {3.0 5.5}
        if {$order eq "falling"} {
            set levels {5.5 3.0}
        }
        foreach level $levels {
            set vref [expr {1.2 + $rise * ($level - 3.0) / 2.5}]
            lappend rows [list $level $code $vref 0.68 0.7165 0.68 1e-6 1e-6 -7e-6]
        }
    }
    return [makeFile [join $rows \n] $name]
}

test line-regulation {the supply slope of VREF is read from VREF, not from node B} -body {
    puts "model_fit tests: line regulation"
    lassign [string_case 17e3 0 0 0.027] measured
    set params [dict get [modelfit::fit_string $measured] params]
    set rising [modelfit::line_regulation [supply_case supply_rising.dat rising] $params]
    set falling [modelfit::line_regulation [supply_case supply_falling.dat falling] $params]
    list [within $rising 0.6e-3 1e-9] [within $falling 0.6e-3 1e-9]
} -result {1 1}

test loop-off {a running core with I1 under 0.5 uA at one point fails} -body {
    lassign [string_case 17e3 0 0 0.027] measured
    set params [dict get [modelfit::fit_string $measured] params]
    set run [dict create 0 [lmap celsius [modelfit::temperatures] {
        set loop [expr {$celsius == 80.0 ? 0.005 : 0.036}]
        list $celsius 1.2 0.68 [expr {0.68 + $loop}] 0.68 1e-6 1e-6 -5e-6
    }]]
    catch {modelfit::core_measure $run $params} message
    set message
} -result {the loop is off at code 0, 80 C (I1 0.1471 uA)}

# R6 on a recorded case
# The kit's pnp carries a reverse Early voltage (VAR 4.3 V) besides its recombination
# current (ISE, NE 1.64), and each adds about 0.5 % to dVBE at equal currents at -40 C.
test r6-excess {dVBE at equal currents at -40 C exceeds VT ln 4 by 1.0 to 1.2 %} -body {
    puts "model_fit tests: recorded pnp block"
    set figures [modelfit::pnp_figures [modelfit::pnp_measure [modelfit::read_pnp [file join $cases model_pnp_tt.dat]]]]
    set excess [dict get $figures dvbe_excess_pct]
    list [expr {$excess > 1.0 && $excess < 1.2}] [within [dict get $figures pnp_ratio] 4.066 0.01]
} -result {1 1}

# Decks and card
test deck-string {the string deck sweeps every code over temperature and at 27 C} -body {
    puts "model_fit tests: decks and card"
    set deck [modelfit::string_deck header.spice cells.spice out.dat cap.dat]
    list [string match "pucbandgap resistor string block\n*" $deck] \
        [regexp -all {\ndc temp -40.0 125.0 5.0} $deck] [regexp -all {\ndc temp 27.0 27.0 1} $deck] \
        [string match "*alter vlevel4 dc=0\nalter vlevel3 dc=0\nalter vlevel2 dc=0\nalter vlevel1 dc=0\nalter vlevel0 dc=0\n*" $deck]
} -result {1 32 32 1}

test deck-pnp {the pnp deck drives both emitters from one table of temperature} -body {
    set deck [modelfit::pnp_deck header.spice cells.spice out.dat {{27.0 1.1e-6} {-40.0 0.8e-6} {125.0 1.3e-6}}]
    list [regexp -all {pwl\(temper, -40, 8e-07, 27, 1.1e-06, 125, 1.3e-06\)} $deck] \
        [regexp -all {\nbq2second 0 force4 i = 1.25 \* pwl} $deck]
} -result {4 1}

test command-outside {the bench fails with a clear message outside signoff} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set status [catch {exec tclsh [file join $root scripts model_fit.tcl] 2>@1} output]
    array set env $saved
    list $status [string match "*model_fit failed: SIGNOFF_* is not set, so this is not a signoff run*" $output]
} -result {1 1}

test card-format {the card holds one name=value a line under the model line} -body {
    set path [makeFile "" card.mod]
    modelfit::write_card $path [dict create vbe_vg0 1.1234567891234 lr 2e-4]
    tempco::read_text $path card
} -result ".model pucbandgap_fit pucbandgap_model\n+ vbe_vg0=1.123456789\n+ lr=0.0002\n"

cleanupTests
