# pucbandgap mismatch sigmas from the fit's samples

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_lib.tcl]

proc fail {message} {
    puts stderr "records_sigmas failed: $message"
    exit 1
}

# Read the 27 C row of one block output
# Each deck of a sample draws its own mismatch, because the devices come in another order,
# so every figure below is read within one deck and one core.
proc room_row {path columns {code ""}} {
    set found ""
    foreach {number fields} [tempco::read_rows $path $columns "" "block output"] {
        if {abs([lindex $fields 0] - 27.0) > 1e-6} {
            continue
        }
        if {$code ne "" && abs([lindex $fields 1] - $code) > 1e-6} {
            continue
        }
        set found $fields
    }
    if {$found eq ""} {
        error "$path has no row at 27 C[expr {$code eq "" ? "" : " for code $code"}]"
    }
    return $found
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/records_sigmas.tcl SAMPLE_FOLDER SIGMA_FILE"
}
lassign $argv folder output

set samples [lsort -dictionary [glob -nocomplain -directory $folder -type d tt_sample_*]]
if {[llength $samples] < 10} {
    fail "$folder holds [llength $samples] samples of the fit, too few for a sigma"
}

# Read each sample's blocks at 27 C
# Running core, code 0: pair offset V(na) - V(nb) and the two 2-unit PTAT copies.
# String block, first core, code 16: 0.5 uA through R2 and 1 uA through R1.
# pnp block, first core: Q1 and Q2 forced at the same current.
set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
set offsets {}
set copies {}
set ratios {}
set densities {}
if {[catch {
    foreach sample $samples {
        lassign [room_row [file join $sample model_core.dat] 9 0] - - vref nb na e1 sense1 sense2
        lappend offsets [expr {$na - $nb}]
        lappend copies [expr {log($sense1 / $sense2)}]

        lassign [room_row [file join $sample model_string.dat] 10 16] - - vref nb na e1
        lappend ratios [expr {(($vref - $nb) / 0.5e-6) / (($na - $e1) / 1e-6)}]

        lassign [room_row [file join $sample model_pnp.dat] 10] - e1 na nb
        lappend densities [expr {exp(($nb - $e1) / $vt)}]
    }
} message]} {
    fail $message
}
puts "records_sigmas: read [llength $samples] samples from $folder"

# Reduce to the model's groups
# One 2-unit mirror output against another has sigma(ln) = sqrt(2) s, with s for one
# 2-unit output. I3 (one unit) against I1 (two) is sqrt(3) s, and I2 + I3 (two single
# units) or a PTAT copy against I1 is sqrt(2) s.
lassign [model::mean_sigma $offsets] - vos_sigma
lassign [model::mean_sigma $copies] - copy_sigma
lassign [model::mean_sigma $ratios] ratio_mean ratio_sigma
lassign [model::mean_sigma $densities] density_mean density_sigma
set unit [expr {$copy_sigma / sqrt(2.0)}]
set sigmas [dict create \
    mm_vos [format %.4g $vos_sigma] \
    mm_k3 [format %.4g [expr {sqrt(3.0) * $unit}]] \
    mm_ratio [format %.4g [expr {sqrt(2.0) * $unit}]] \
    mm_is [format %.4g [expr {$density_sigma / $density_mean}]] \
    mm_rho [format %.4g [expr {$ratio_sigma / $ratio_mean}]] \
    mm_kp1 [format %.4g [expr {sqrt(2.0) * $unit}]] \
    mm_kp2 [format %.4g [expr {sqrt(2.0) * $unit}]]]
puts [format "records_sigmas: pair offset sigma %.4f mV" [expr {$vos_sigma * 1e3}]]
puts [format "records_sigmas: PTAT copy ratio sigma %.4f %%, one 2-unit output %.4f %%" \
    [expr {$copy_sigma * 100}] [expr {$unit * 100}]]
puts [format "records_sigmas: R2/R1 at code 16 mean %.4f sigma %.4f %%" $ratio_mean [expr {$ratio_sigma / $ratio_mean * 100}]]
puts [format "records_sigmas: density ratio at equal currents mean %.4f sigma %.4f %%" $density_mean \
    [expr {$density_sigma / $density_mean * 100}]]

set channel [open $output w]
puts $channel $sigmas
close $channel
puts "records_sigmas: wrote $output: $sigmas"
