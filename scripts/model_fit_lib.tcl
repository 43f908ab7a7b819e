# pucbandgap model fit

source [file join [file dirname [file normalize [info script]]] tempco_lib.tcl]

namespace eval modelfit {
    variable tref 300.15
    variable boltzmann 1.3806503e-23
    variable charge 1.602176462e-19
    variable codes {0 31}
    variable rho_code 16
    variable string_currents {{1e-6 0.5e-6} {2e-6 1e-6}}
    variable q2_step 1.25
    variable supply_points {3.0 5.5}
    variable cap_frequency 1e3
    variable compliance_window {1.2 0.2}
    variable compliance_step 0.05
    variable compliance_drop 0.005
    variable table_tolerance 1e-4
    variable minimax_passes 60
    variable vlogic 0.05
}

# Temperature grid
# The same points as the tempco search, in rising order with 27 C in place.
proc modelfit::temperatures {} {
    set count [expr {int(round(($tempco::tmax - $tempco::tmin) / $tempco::tstep))}]
    set temps [list $tempco::troom]
    for {set index 0} {$index <= $count} {incr index} {
        lappend temps [expr {$tempco::tmin + $index * $tempco::tstep}]
    }
    return [lsort -real -unique $temps]
}

proc modelfit::vt {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

proc modelfit::delta {celsius} {
    variable tref
    return [expr {$celsius + 273.15 - $tref}]
}

# Solve a small linear system
# Gaussian elimination with partial pivoting.
proc modelfit::solve {matrix vector} {
    set size [llength $vector]
    set largest 0.0
    foreach row $matrix {
        foreach value $row {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-14 * $largest} {
            error "the fit is singular at column $column"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0.0} {
                continue
            }
            for {set inner $column} {$inner < $size} {incr inner} {
                lset matrix $row $inner [expr {[lindex $matrix $row $inner] - $factor * [lindex $matrix $column $inner]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }

    # Substitute back
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set inner [expr {$row + 1}]} {$inner < $size} {incr inner} {
            set sum [expr {$sum - [lindex $matrix $row $inner] * [lindex $result $inner]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Fit by least squares
# Each design row holds the basis values of one point. The columns are scaled to unit
# norm before the normal equations are formed, and one step of refinement follows.
proc modelfit::least_squares {design values} {
    set columns [llength [lindex $design 0]]
    if {[llength $design] != [llength $values]} {
        error "the fit has [llength $design] rows and [llength $values] values"
    }
    if {[llength $design] < $columns} {
        error "the fit has [llength $design] points for $columns coefficients"
    }

    # Scale the columns
    set norms [lrepeat $columns 0.0]
    foreach row $design {
        for {set column 0} {$column < $columns} {incr column} {
            lset norms $column [expr {[lindex $norms $column] + [lindex $row $column] ** 2}]
        }
    }
    set norms [lmap norm $norms {
        if {$norm == 0.0} {
            error "a basis column of the fit is zero"
        }
        expr {sqrt($norm)}
    }]
    set scaled [lmap row $design {
        set index -1
        lmap value $row {expr {$value / [lindex $norms [incr index]]}}
    }]

    # Form the normal equations
    set matrix {}
    for {set first 0} {$first < $columns} {incr first} {
        set line {}
        for {set second 0} {$second < $columns} {incr second} {
            set sum 0.0
            foreach row $scaled {
                set sum [expr {$sum + [lindex $row $first] * [lindex $row $second]}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    set coefficients [modelfit::solve $matrix [modelfit::project $scaled $values]]

    # Refine once on the residual
    set residual [modelfit::subtract $values [modelfit::evaluate $scaled $coefficients]]
    set correction [modelfit::solve $matrix [modelfit::project $scaled $residual]]
    set index -1
    return [lmap value $coefficients {
        incr index
        expr {($value + [lindex $correction $index]) / [lindex $norms $index]}
    }]
}

proc modelfit::project {design values} {
    set columns [llength [lindex $design 0]]
    set result [lrepeat $columns 0.0]
    foreach row $design value $values {
        for {set column 0} {$column < $columns} {incr column} {
            lset result $column [expr {[lindex $result $column] + [lindex $row $column] * $value}]
        }
    }
    return $result
}

proc modelfit::evaluate {design coefficients} {
    lmap row $design {
        set sum 0.0
        foreach value $row coefficient $coefficients {
            set sum [expr {$sum + $value * $coefficient}]
        }
        set sum
    }
}

proc modelfit::subtract {first second} {
    lmap a $first b $second {expr {$a - $b}}
}

# Fit for the smallest largest residual
# Lawson's iteration: each pass reweights the points by their last residual, which
# moves the least-squares fit toward the minimax one. The best pass is kept.
proc modelfit::minimax {design values} {
    variable minimax_passes
    set weights [lrepeat [llength $values] 1.0]
    set best ""
    for {set pass 0} {$pass < $minimax_passes} {incr pass} {
        set rows [lmap row $design weight $weights {
            set root [expr {sqrt($weight)}]
            lmap value $row {expr {$value * $root}}
        }]
        set targets [lmap value $values weight $weights {expr {$value * sqrt($weight)}}]
        if {[catch {modelfit::least_squares $rows $targets} coefficients]} {
            if {$best eq ""} {
                error $coefficients
            }
            break
        }
        set residuals [modelfit::subtract $values [modelfit::evaluate $design $coefficients]]
        set worst [modelfit::largest $residuals]
        if {$best eq "" || $worst < $best_worst} {
            set best $coefficients
            set best_worst $worst
        }

        # Reweight by the residuals
        set weights [lmap weight $weights residual $residuals {expr {$weight * abs($residual)}}]
        set total [tcl::mathop::+ {*}$weights]
        if {$total == 0.0} {
            break
        }
        set weights [lmap weight $weights {expr {$weight * [llength $weights] / $total}}]
    }
    return $best
}

# Fit a polynomial in dT
# dT is scaled by 100 K inside the fit to keep the normal equations well conditioned.
proc modelfit::polynomial_fit {deltas values degree} {
    set design [lmap delta $deltas {
        set scaled [expr {$delta / 100.0}]
        set row {}
        for {set power 0} {$power <= $degree} {incr power} {
            lappend row [expr {$scaled ** $power}]
        }
        set row
    }]
    set power -1
    lmap coefficient [modelfit::minimax $design $values] {
        expr {$coefficient / 100.0 ** [incr power]}
    }
}

proc modelfit::polynomial {coefficients delta} {
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * $delta + $coefficient}]
    }
    return $sum
}

proc modelfit::largest {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

# Fit VBE(T)
# VG0 - (VG0 - VBE0) T/T0 - XTI VT ln(T/T0) + C2 dT^2 is fitted as 1, x, x^2 and
# (1 + x) ln(1 + x) - x - x^2/2 with x = dT/T0, because the plain terms are nearly
# collinear over -40 to 125 C and leave XTI to rounding.
proc modelfit::fit_vbe {temps values} {
    variable tref
    variable boltzmann
    variable charge

    set design [lmap celsius $temps {
        set x [expr {[modelfit::delta $celsius] / $tref}]
        list 1.0 $x [expr {$x * $x}] [expr {(1 + $x) * log(1 + $x) - $x - $x * $x / 2}]
    }]
    lassign [modelfit::minimax $design $values] constant linear square cubic
    set thermal [expr {$boltzmann * $tref / $charge}]
    set xti [expr {-$cubic / $thermal}]
    set params [dict create \
        vbe_vg0 [expr {$constant - $linear - $xti * $thermal}] \
        vbe_ref $constant \
        vbe_xti $xti \
        vbe_c2 [expr {($square + $xti * $thermal / 2) / $tref ** 2}]]
    set residuals [lmap celsius $temps value $values {
        expr {$value - [modelfit::vbe $params $celsius]}
    }]
    return [dict create params $params residuals $residuals]
}

proc modelfit::vbe {params celsius} {
    variable tref
    dict with params {}
    set kelvin [expr {$celsius + 273.15}]
    set delta [modelfit::delta $celsius]
    expr {$vbe_vg0 - ($vbe_vg0 - $vbe_ref) * $kelvin / $tref
        - $vbe_xti * [modelfit::vt $celsius] * log($kelvin / $tref) + $vbe_c2 * $delta * $delta}
}

# Fit dVBE(T)
# dVBE / VT is a cubic in dT.
proc modelfit::fit_dvbe {temps values} {
    set deltas [lmap celsius $temps {modelfit::delta $celsius}]
    set ratios [lmap celsius $temps value $values {expr {$value / [modelfit::vt $celsius]}}]
    set params [dict create]
    set power 0
    foreach coefficient [modelfit::polynomial_fit $deltas $ratios 3] {
        dict set params dvbe_a$power $coefficient
        incr power
    }
    set residuals [lmap celsius $temps value $values {
        expr {$value - [modelfit::dvbe $params $celsius]}
    }]
    return [dict create params $params residuals $residuals]
}

proc modelfit::dvbe {params celsius} {
    set coefficients [lmap power {0 1 2 3} {dict get $params dvbe_a$power}]
    expr {[modelfit::vt $celsius] * [modelfit::polynomial $coefficients [modelfit::delta $celsius]]}
}

# Fit a named quadratic in dT
proc modelfit::fit_quadratic {name temps values} {
    set deltas [lmap celsius $temps {modelfit::delta $celsius}]
    set coefficients [modelfit::polynomial_fit $deltas $values 2]
    set params [dict create]
    foreach power {0 1 2} coefficient $coefficients {
        dict set params ${name}_a$power $coefficient
    }
    set residuals [lmap delta $deltas value $values {
        expr {$value - [modelfit::polynomial $coefficients $delta]}
    }]
    return [dict create params $params residuals $residuals]
}

proc modelfit::quadratic {params name celsius} {
    modelfit::polynomial [lmap power {0 1 2} {dict get $params ${name}_a$power}] [modelfit::delta $celsius]
}

# Code bits
# Trim bit N of the code puts segment N in series with R2.
proc modelfit::bits {code} {
    lmap bit {4 3 2 1 0} {expr {($code >> $bit) & 1}}
}

# Fit the resistor string
# measured: dict code -> list of {celsius r1 rho}. At each temperature rho is fitted
# as a base and five steps over the codes, then each term as a quadratic in dT.
proc modelfit::fit_string {measured} {
    set codes [lsort -integer [dict keys $measured]]
    set temps [lmap row [dict get $measured [lindex $codes 0]] {lindex $row 0}]
    set names {base b4 b3 b2 b1 b0}

    # Fit each temperature over the codes
    set design [lmap code $codes {linsert [modelfit::bits $code] 0 1.0}]
    set terms [dict create]
    set resistances {}
    for {set index 0} {$index < [llength $temps]} {incr index} {
        set values [lmap code $codes {lindex [dict get $measured $code] $index 2}]
        foreach name $names coefficient [modelfit::least_squares $design $values] {
            dict lappend terms $name $coefficient
        }
        set sum 0.0
        foreach code $codes {
            set sum [expr {$sum + [lindex [dict get $measured $code] $index 1]}]
        }
        lappend resistances [expr {$sum / [llength $codes]}]
    }

    # Fit each term over temperature
    set params [dict create]
    foreach name $names {
        set params [dict merge $params [dict get [modelfit::fit_quadratic rho_$name $temps [dict get $terms $name]] params]]
    }
    set r1 [dict get [modelfit::fit_quadratic r1 $temps $resistances] params]
    dict with r1 {
        dict set params r1_a0 $r1_a0
        dict set params r1_a1 [expr {$r1_a1 / $r1_a0}]
        dict set params r1_a2 [expr {$r1_a2 / $r1_a0}]
    }

    # Collect the residuals of the whole string model
    set residuals [dict create]
    foreach code $codes {
        dict set residuals $code [lmap row [dict get $measured $code] {
            lassign $row celsius resistance rho
            expr {$rho - [modelfit::rho $params $code $celsius]}
        }]
    }
    set r1_residuals [lmap celsius $temps resistance $resistances {
        expr {$resistance / [modelfit::r1 $params $celsius] - 1}
    }]
    return [dict create params $params residuals $residuals r1_residuals $r1_residuals measured $measured]
}

proc modelfit::rho {params code celsius} {
    set rho [modelfit::quadratic $params rho_base $celsius]
    foreach bit {4 3 2 1 0} {
        if {($code >> $bit) & 1} {
            set rho [expr {$rho + [modelfit::quadratic $params rho_b$bit $celsius]}]
        }
    }
    return $rho
}

proc modelfit::r1 {params celsius} {
    set delta [modelfit::delta $celsius]
    dict with params {}
    expr {$r1_a0 * (1 + $r1_a1 * $delta + $r1_a2 * $delta * $delta)}
}

# Deck pieces
proc modelfit::title {title header netlist} {
    list $title ".include \"$header\"" ".include \"$netlist\""
}

proc modelfit::control {saves} {
    list "" "* With the project's reltol of 1e-4, a bare-core sweep that starts each point from the last" \
        "* one left VBE up to 70 uV off (1 mV at VREF), so the block runs tighten it. With the" \
        "* start-up's 0.2 uA pull-up some dc temp points needed more than ngspice's 50 Newton" \
        "* iterations a sweep point (one mismatch sample more than 500), and the fall-back read" \
        "* the loop as off, so itl2 is raised." \
        ".option savecurrents=0 reltol=1e-6 itl2=2000" ".save [join $saves]" "" ".control" \
        "set num_threads=1" "set wr_singlescale" "set appendwrite"
}

# Sweep temperature and write the rows
# A dc temp sweep skips 27 C, so a one-point sweep follows. Each plot needs its own
# code vector, because a let holds only in the plot it was made in.
proc modelfit::sweeps {code data vectors} {
    set lines {}
    foreach sweep [list "$tempco::tmin $tempco::tmax $tempco::tstep" "$tempco::troom $tempco::troom 1"] {
        lappend lines "dc temp $sweep"
        if {$code ne ""} {
            lappend lines "let code = 0 * [lindex $vectors 0] + $code" "wrdata $data code [join $vectors]"
        } else {
            lappend lines "wrdata $data [join $vectors]"
        }
    }
    return $lines
}

# Write the string deck
# Two bare cores have their cascodes off (vpc at the supply) and their loop switches on,
# so a current forced into vp runs through MN1C, MN1 and R1 into Q1, and one forced into
# vref runs through R2 into Q2. The second core carries twice the currents of the first,
# and each resistor is read from the difference, because leakage of the held-off
# devices bends a single reading by some 0.05 % near 125 C.
proc modelfit::string_deck {header netlist data capacitance} {
    variable string_currents
    variable cap_frequency

    set lines [modelfit::title "pucbandgap resistor string block" $header $netlist]
    lappend lines "" \
        "* bare cores with the cascodes off and the loop switches on" \
        "vsupply vdd 0 {vdd}"
    foreach name {first second} {
        lappend lines "x$name vdd 0 vp$name vdd 0 vdd vdd vref$name 0 0 b4 b3 b2 b1 b0 0 pucbandgap_core"
    }
    lappend lines "" "* test currents into R1 and R2"
    foreach name {first second} currents $string_currents {
        lassign $currents r1 r2
        set ac [expr {$name eq "first" ? " ac 1" : ""}]
        lappend lines "ir1$name 0 vp$name $r1" "ir2$name 0 vref$name dc $r2$ac"
    }
    lappend lines "" "* bypass switch gates, each at 0 or the supply from a 0 or 1 level"
    foreach bit {4 3 2 1 0} {
        lappend lines "vlevel$bit level$bit 0 1" "egate$bit b$bit 0 level$bit 0 {vdd}"
    }
    set vectors {}
    foreach name {first second} {
        lappend vectors v(vref$name) v(x$name.nb) v(x$name.na) v(x$name.e1)
    }
    lappend lines {*}[modelfit::control $vectors]

    for {set code 0} {$code < $tempco::codes} {incr code} {
        lappend lines "" "* code $code"
        foreach bit {4 3 2 1 0} {
            lappend lines "alter vlevel$bit dc=[expr {1 - (($code >> $bit) & 1)}]"
        }
        lappend lines {*}[modelfit::sweeps $code $data $vectors]
    }

    # Read the filter capacitance across R2
    lappend lines "" "* filter capacitance across R2 at 27 C" \
        "option temp=$tempco::troom" \
        "ac lin 1 $cap_frequency $cap_frequency" \
        "let cap = imag(1 / (v(vreffirst) - v(xfirst.nb))) / (2 * pi * real(frequency))" \
        "wrdata $capacitance real(cap)" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Write the running core deck
# The circuit lines (supply, trim drive, loads and guesses) are taken from the tempco
# search's deck, so that both benches run exactly the same circuit.
proc modelfit::core_deck {header netlist top guesses data supply compliance} {
    variable codes
    variable supply_points
    variable compliance_window
    variable compliance_step

    set search [split [tempco::deck $header $netlist $top $guesses $data] \n]
    set first [lsearch -exact $search ".include \"$top\""]
    set last [lsearch -glob $search ".option *"]
    if {$first < 0 || $last < $first} {
        error "the tempco deck has no circuit section between its includes and its options"
    }
    set lines [modelfit::title "pucbandgap running core block" $header $netlist]
    set section [lrange $search $first [expr {$last - 1}]]
    while {[lindex $section end] eq ""} {
        set section [lrange $section 0 end-1]
    }
    lappend lines {*}$section
    set vectors {v(vref) v(xdut.xcore.nb) v(xdut.xcore.na) v(xdut.xcore.e1) i(vsense1) i(vsense2) i(vsupply)}
    lappend lines {*}[modelfit::control [concat $vectors v(vdd) v(iptat2)]]

    foreach code $codes {
        lappend lines "" "* code $code"
        foreach bit {4 3 2 1 0} {
            lappend lines "alterparam bit$bit=[expr {($code >> $bit) & 1}]"
        }
        lappend lines "reset" {*}[modelfit::sweeps $code $data $vectors]

        # Step the supply at 27 C
        lappend lines "option temp=$tempco::troom" \
            "dc vsupply [lindex $supply_points 0] [lindex $supply_points 1] [expr {[lindex $supply_points 1] - [lindex $supply_points 0]}]" \
            "let code = 0 * v(vref) + $code" \
            "wrdata $supply code [join $vectors]"
    }

    # Lift the PTAT output toward the supply
    # vsense2 lifts iptat2 above its diode load, through a window of headroom set from
    # the first point. Each point of a source sweep costs a whole operating point in
    # signoff's HSPICE mode, so the window is kept short.
    lassign $compliance_window widest narrowest
    lappend lines "" "* PTAT output compliance at 27 C" \
        "dc vsense2 0 0 1" \
        "wrdata $compliance v(vdd) v(iptat2) i(vsense2)" \
        "let lift_low = v(vdd) - v(iptat2) - $widest" \
        "let lift_high = v(vdd) - v(iptat2) - $narrowest" \
        "dc vsense2 \$&lift_low \$&lift_high $compliance_step" \
        "wrdata $compliance v(vdd) v(iptat2) i(vsense2)" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Write the pnp deck
# currents: list of {celsius I1}. Q1 of both bare cores and Q2 of xfirst carry I1, Q2
# of xsecond carries q2_step times I1. ngspice evaluates temper in a B-source at each
# point of a dc temp sweep, and the sense sources show that it did. V(na) and V(vref)
# are kept so that the emitter currents can be read back across R1 and R2.
proc modelfit::pnp_deck {header netlist data currents} {
    variable q2_step

    set table {}
    foreach row [lsort -real -index 0 $currents] {
        lappend table [format "%g, %.10g" {*}$row]
    }
    set table "pwl(temper, [join $table {, }])"

    set lines [modelfit::title "pucbandgap pnp block" $header $netlist]
    lappend lines "" \
        "* bare cores with the cascodes off, the loop switches on and the trim segments bypassed" \
        "vsupply vdd 0 {vdd}" \
        "xfirst vdd 0 vp1 vdd 0 vdd vdd vref1 0 0 vdd vdd vdd vdd vdd 0 pucbandgap_core" \
        "xsecond vdd 0 vp2 vdd 0 vdd vdd vref2 0 0 vdd vdd vdd vdd vdd 0 pucbandgap_core" "" \
        "* emitter currents as tables of temperature" \
        "bq1first 0 force1 i = $table" \
        "vq1first force1 vp1 0" \
        "bq1second 0 force2 i = $table" \
        "vq1second force2 vp2 0" \
        "bq2first 0 force3 i = $table" \
        "vq2first force3 vref1 0" \
        "bq2second 0 force4 i = $q2_step * $table" \
        "vq2second force4 vref2 0"
    set vectors {v(xfirst.e1) v(xfirst.na) v(xfirst.nb) v(vref1) v(xsecond.nb) v(vref2)
        i(vq1first) i(vq2first) i(vq2second)}
    lappend lines {*}[modelfit::control $vectors] {*}[modelfit::sweeps "" $data $vectors] ".endc" ".end"
    return [join $lines \n]\n
}

# Read a block output strictly
# Returns the rows as lists of doubles. Lines starting with # are the header of a
# stored case.
proc modelfit::read_block {path columns labels} {
    set rows {}
    foreach {number fields} [tempco::read_rows $path $columns $labels "block output" 1] {
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    return $rows
}

# Check one temperature sweep
# Every grid temperature must be there exactly once. Returns the rows in rising order.
proc modelfit::check_grid {path rows what} {
    set rows [lsort -real -index 0 $rows]
    set temps [modelfit::temperatures]
    if {[llength $rows] > [llength $temps]} {
        foreach row $rows next [lrange $rows 1 end] {
            if {$next ne "" && abs([lindex $row 0] - [lindex $next 0]) < 1e-6} {
                error "$path lists $what twice at [lindex $row 0] C"
            }
        }
        error "$path has [llength $rows] rows for $what, expected [llength $temps]"
    }
    foreach celsius $temps {
        set found 0
        foreach row $rows {
            if {abs([lindex $row 0] - $celsius) < 1e-6} {
                incr found
            }
        }
        if {$found == 0} {
            error "$path lacks $what at $celsius C"
        }
        if {$found > 1} {
            error "$path lists $what twice at $celsius C"
        }
    }
    return $rows
}

# Split rows by code
# The code is the second column. Returns a dict code -> rows with the code dropped.
proc modelfit::by_code {path rows codes} {
    set result [dict create]
    foreach row $rows {
        set code [lindex $row 1]
        if {$code != round($code) || [lsearch -exact $codes [expr {int(round($code))}]] < 0} {
            error "$path names code $code, which the deck never set"
        }
        dict lappend result [expr {int(round($code))}] [lreplace $row 1 1]
    }
    foreach code $codes {
        if {![dict exists $result $code]} {
            error "$path lacks code $code"
        }
    }
    return $result
}

proc modelfit::read_string {path} {
    set codes {}
    for {set code 0} {$code < $tempco::codes} {incr code} {
        lappend codes $code
    }
    set labels "temperature, code, then vref, nb, na and e1 of each core"
    set run [modelfit::by_code $path [modelfit::read_block $path 10 $labels] $codes]
    dict map {code rows} $run {
        modelfit::check_grid $path $rows "code $code"
    }
}

proc modelfit::read_core {path} {
    variable codes
    set labels "temperature, code, vref, nb, na, e1, iptat1, iptat2, supply"
    set run [modelfit::by_code $path [modelfit::read_block $path 9 $labels] $codes]
    dict map {code rows} $run {
        modelfit::check_grid $path $rows "code $code"
    }
}

proc modelfit::read_supply {path} {
    variable codes
    variable supply_points
    set labels "supply, code, vref, nb, na, e1, iptat1, iptat2, supply"
    set run [modelfit::by_code $path [modelfit::read_block $path 9 $labels] $codes]
    dict map {code rows} $run {
        set rows [lsort -real -index 0 $rows]
        if {[llength $rows] != [llength $supply_points]} {
            error "$path has [llength $rows] supply points for code $code, expected [llength $supply_points]"
        }
        foreach row $rows level $supply_points {
            if {abs([lindex $row 0] - $level) > 1e-6} {
                error "$path has code $code at [lindex $row 0] V, expected $level V"
            }
        }
        set rows
    }
}

proc modelfit::read_pnp {path} {
    set labels "temperature, e1, na, nb and vref of each core, then the three forced currents"
    set rows [modelfit::read_block $path 10 $labels]
    modelfit::check_grid $path $rows "the pnp block"
}

# Process the string block
# rows per code: celsius, then vref, nb, na and e1 of each core. Returns dict
# code -> list of {celsius r1 rho}.
proc modelfit::string_measure {run} {
    variable string_currents
    lassign $string_currents first second
    set r1_step [expr {[lindex $second 0] - [lindex $first 0]}]
    set r2_step [expr {[lindex $second 1] - [lindex $first 1]}]
    dict map {code rows} $run {
        lmap row $rows {
            lassign $row celsius vref1 nb1 na1 e1_1 vref2 nb2 na2 e1_2
            set r1 [expr {(($na2 - $e1_2) - ($na1 - $e1_1)) / $r1_step}]
            set r2 [expr {(($vref2 - $nb2) - ($vref1 - $nb1)) / $r2_step}]
            if {$r1 <= 0 || $r2 <= 0} {
                error "the string block reads R1 $r1 and R2 $r2 Ohm at code $code, $celsius C"
            }
            list $celsius $r1 [expr {$r2 / $r1}]
        }
    }
}

# Process the running core
# Returns dict code -> list of point dicts. R1 and rho come from the string fit, so
# I3 / I1 times rho gives back (V(vref) - V(nb)) / (V(na) - V(e1)) exactly.
proc modelfit::core_measure {run params} {
    dict map {code rows} $run {
        lmap row $rows {
            lassign $row celsius vref nb na e1 iptat1 iptat2 supply
            set r1 [modelfit::r1 $params $celsius]
            set rho [modelfit::rho $params $code $celsius]
            set i1 [expr {($na - $e1) / $r1}]
            if {$i1 <= $tempco::i1_min} {
                error [format "the loop is off at code %d, %g C (I1 %.4g uA)" $code $celsius [expr {$i1 * 1e6}]]
            }
            set i3 [expr {($vref - $nb) / ($rho * $r1)}]
            dict create celsius $celsius code $code rho $rho vref $vref nb $nb e1 $e1 \
                i1 $i1 loop [expr {$na - $e1}] vos [expr {$na - $nb}] k3 [expr {$i3 / $i1}] \
                kp1 [expr {$iptat1 / $i1}] kp2 [expr {$iptat2 / $i1}] \
                iq [expr {-$supply - $iptat1 - $iptat2}]
        }
    }
}

# Interpolate the two codes to rho_ref
# Returns a list of point dicts with every number interpolated linearly in rho.
proc modelfit::at_reference {points rho_ref} {
    variable codes
    lassign $codes low high
    lmap first [dict get $points $low] second [dict get $points $high] {
        set weight [expr {($rho_ref - [dict get $first rho]) / ([dict get $second rho] - [dict get $first rho])}]
        dict map {key value} $first {
            expr {$value + $weight * ([dict get $second $key] - $value)}
        }
    }
}

# Process the pnp block
# rows: celsius, e1, na, nb and vref of xfirst, nb and vref of xsecond, then the forced
# currents. Checks that the B-sources followed the table and returns, per temperature,
# VBE1 and VBE2 at I1, dVBE at equal currents and Q2's slope in V per neper.
# Leakage of the held-off devices takes some 0.05 % of the forced currents near 125 C.
# Given the string fit, the emitter currents are read across R1 and R2 and both VBEs
# are moved back to I1 along the slope.
proc modelfit::pnp_measure {rows {currents {}} {params {}}} {
    variable q2_step
    variable table_tolerance
    lmap row $rows {
        lassign $row celsius e1 na first vref1 second vref2 forced_q1 forced_q2 forced_second
        if {$currents ne ""} {
            set expected [modelfit::lookup $currents $celsius]
            foreach current [list $forced_q1 $forced_q2 [expr {$forced_second / $q2_step}]] {
                if {abs($current / $expected - 1) > $table_tolerance} {
                    error [format "the pnp block forced %.6g A at %g C, not the table's %.6g A" $current $celsius $expected]
                }
            }
        }
        if {abs($forced_second / $forced_q2 - $q2_step) > $table_tolerance * $q2_step} {
            error "the pnp block's second current is [expr {$forced_second / $forced_q2}] times the first at $celsius C, not $q2_step"
        }
        set q1 $forced_q1
        set q2 $forced_q2
        set q2second $forced_second
        if {$params ne ""} {
            set r1 [modelfit::r1 $params $celsius]
            set r2 [expr {[modelfit::rho $params 0 $celsius] * $r1}]
            set q1 [expr {($na - $e1) / $r1}]
            set q2 [expr {($vref1 - $first) / $r2}]
            set q2second [expr {($vref2 - $second) / $r2}]
        }
        set slope [expr {($second - $first) / log($q2second / $q2)}]
        set vbe1 [expr {$e1 + $slope * log($forced_q1 / $q1)}]
        set vbe2 [expr {$first + $slope * log($forced_q1 / $q2)}]
        dict create celsius $celsius i1 $forced_q1 e1 $vbe1 nb $vbe2 \
            dvbe_equal [expr {$vbe2 - $vbe1}] slope $slope
    }
}

proc modelfit::lookup {table celsius} {
    foreach pair $table {
        if {abs([lindex $pair 0] - $celsius) < 1e-6} {
            return [lindex $pair 1]
        }
    }
    error "the current table has no entry at $celsius C"
}

# R6 figures of the pnp block
proc modelfit::pnp_figures {points} {
    foreach point $points {
        set celsius [dict get $point celsius]
        if {abs($celsius - $tempco::troom) < 1e-6} {
            set ratio [expr {exp([dict get $point dvbe_equal] / [modelfit::vt $celsius])}]
        }
        if {abs($celsius - $tempco::tmin) < 1e-6} {
            set excess [expr {([dict get $point dvbe_equal] / ([modelfit::vt $celsius] * log(4)) - 1) * 100}]
        }
    }
    if {![info exists ratio] || ![info exists excess]} {
        error "the pnp block lacks $tempco::troom C or $tempco::tmin C"
    }
    return [dict create pnp_ratio $ratio dvbe_excess_pct $excess]
}

# Write the model card
proc modelfit::write_card {path params} {
    set lines [list ".model pucbandgap_fit pucbandgap_model"]
    dict for {name value} $params {
        lappend lines [format "+ %s=%.10g" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run ngspice on a deck, without the last run's outputs
# Returns the run time in seconds.
proc modelfit::simulate {deck log outputs} {
    file delete {*}$outputs $log
    tempco::ngspice $deck $log
}

proc modelfit::write_deck {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc modelfit::header_vdd {header} {
    set text [tempco::read_text $header "simulation header"]
    if {![regexp -line -nocase {^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$} $text -> vdd]} {
        error "$header sets no vdd parameter"
    }
    return $vdd
}

# Read the compliance of the PTAT output
# Returns the headroom V(vdd) - V(iptat2) at which the current has fallen by
# compliance_drop from its value into the diode load.
proc modelfit::compliance {path} {
    variable compliance_drop
    set rows [lsort -real -index 0 [modelfit::read_block $path 4 "lift, vdd, iptat2, current"]]
    set full [lindex $rows 0 3]
    if {[lindex $rows 0 0] != 0.0 || $full <= 0} {
        error "$path does not start with the output in its diode load"
    }
    set limit [expr {(1 - $compliance_drop) * $full}]
    set previous ""
    foreach row [lrange $rows 1 end] {
        lassign $row lift vdd output current
        set headroom [expr {$vdd - $output}]
        if {$current < $limit} {
            if {$previous eq ""} {
                error [format "the PTAT output in %s has fallen by %g %% at %.3g V of headroom already" \
                    $path [expr {$compliance_drop * 100}] $headroom]
            }
            lassign $previous last_headroom last_current
            return [expr {$last_headroom + ($headroom - $last_headroom) * ($limit - $last_current) / ($current - $last_current)}]
        }
        set previous [list $headroom $current]
    }
    error "the PTAT output in $path never falls by [expr {$compliance_drop * 100}] %"
}

# Fit k3 over temperature and rho
# Both codes go into one fit, so k3_rho carries the change of I3 / I1 with VREF.
proc modelfit::fit_k3 {points rho_ref} {
    variable codes
    set design {}
    set values {}
    foreach code $codes {
        foreach point [dict get $points $code] {
            set scaled [expr {[modelfit::delta [dict get $point celsius]] / 100.0}]
            lappend design [list 1.0 $scaled [expr {$scaled * $scaled}] [expr {[dict get $point rho] - $rho_ref}]]
            lappend values [dict get $point k3]
        }
    }
    lassign [modelfit::minimax $design $values] constant linear square slope
    dict create k3_a0 $constant k3_a1 [expr {$linear / 100.0}] k3_a2 [expr {$square / 1e4}] \
        k3_rho $slope rho_ref $rho_ref
}

proc modelfit::k3 {card rho celsius} {
    expr {[modelfit::quadratic $card k3 $celsius] + [dict get $card k3_rho] * ($rho - [dict get $card rho_ref])}
}

# Fit the line regulation
# The mean VREF slope of both codes between the two supply points at 27 C.
proc modelfit::line_regulation {path params} {
    set slopes {}
    foreach {code rows} [modelfit::read_supply $path] {
        foreach row $rows {
            lassign $row level vref nb na e1
            set i1 [expr {($na - $e1) / [modelfit::r1 $params $tempco::troom]}]
            if {$i1 <= $tempco::i1_min} {
                error [format "the loop is off at code %d, %g V (I1 %.4g uA)" $code $level [expr {$i1 * 1e6}]]
            }
        }
        lassign [lindex $rows 0] low low_vref
        lassign [lindex $rows end] high high_vref
        lappend slopes [expr {($high_vref - $low_vref) / ($high - $low)}]
    }
    expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}
}

# Evaluate the model's VREF at one code
proc modelfit::vref {card code celsius supply} {
    set rho [modelfit::rho $card $code $celsius]
    set loop [expr {[modelfit::dvbe $card $celsius] + [modelfit::quadratic $card vos $celsius]}]
    expr {[modelfit::vbe $card $celsius] + [modelfit::k3 $card $rho $celsius] * $rho * $loop
        + [dict get $card lr] * ($supply - [dict get $card vdd_fit])}
}

# Weigh each residual by its effect on VREF
# VBE2 enters VREF directly, dVBE and Vos through K = k3 rho, k3 through rho times the
# loop voltage and rho through k3 times the loop voltage.
proc modelfit::vref_residuals {card reference points fits string} {
    variable codes
    set largest [dict create vbe2 0.0 dvbe 0.0 vos 0.0 k3 0.0 rho 0.0]
    set index -1
    foreach point $reference {
        incr index
        set gain [expr {[dict get $point k3] * [dict get $point rho]}]
        foreach {name weight} [list vbe2 1.0 dvbe $gain vos $gain] {
            set effect [expr {abs([lindex [dict get $fits $name residuals] $index]) * $weight}]
            dict set largest $name [expr {max([dict get $largest $name], $effect)}]
        }
    }
    foreach code $codes {
        foreach point [dict get $points $code] {
            set rho [dict get $point rho]
            set deviation [expr {[dict get $point k3] - [modelfit::k3 $card $rho [dict get $point celsius]]}]
            set effect [expr {abs($deviation) * $rho * [dict get $point loop]}]
            dict set largest k3 [expr {max([dict get $largest k3], $effect)}]
        }
    }
    foreach {code deviations} [dict get $string residuals] {
        foreach deviation $deviations point $reference {
            set effect [expr {abs($deviation) * [dict get $point k3] * [dict get $point loop]}]
            dict set largest rho [expr {max([dict get $largest rho], $effect)}]
        }
    }
    return $largest
}

# Run the blocks and fit
# Writes the card into dir and returns a dict with params (the card) and figures.
proc modelfit::run {dir header netlist root} {
    variable codes
    variable rho_code
    variable vlogic

    set vdd [modelfit::header_vdd $header]
    set temps [modelfit::temperatures]

    # Simulate the resistor string
    puts "model_fit: string block, $tempco::codes codes"
    set deck [file join $dir model_string.sp]
    set data [file join $dir model_string.dat]
    set capacitance [file join $dir model_cap.dat]
    modelfit::write_deck $deck [modelfit::string_deck $header $netlist $data $capacitance]
    set seconds [modelfit::simulate $deck [file join $dir model_string.log] [list $data $capacitance]]
    puts [format "model_fit: string block ran in %.1f s" $seconds]
    set string [modelfit::fit_string [modelfit::string_measure [modelfit::read_string $data]]]
    set params [dict get $string params]
    set rho_ref [modelfit::rho $params $rho_code $tempco::troom]
    set cap [lindex [modelfit::read_block $capacitance 2 "frequency, capacitance"] 0 1]

    # Simulate the running core
    puts "model_fit: running core, codes [join $codes { and }]"
    set deck [file join $dir model_core.sp]
    set data [file join $dir model_core.dat]
    set supply [file join $dir model_supply.dat]
    set compliance [file join $dir model_compliance.dat]
    modelfit::write_deck $deck [modelfit::core_deck $header $netlist [file join $root spice pucbandgap.spice] \
        [file join $root benches running_state.inc] $data $supply $compliance]
    set seconds [modelfit::simulate $deck [file join $dir model_core.log] [list $data $supply $compliance]]
    puts [format "model_fit: core block ran in %.1f s" $seconds]
    set points [modelfit::core_measure [modelfit::read_core $data] $params]
    set reference [modelfit::at_reference $points $rho_ref]

    # Simulate the pnp pair at the running core's I1
    puts "model_fit: pnp block"
    set currents [lmap point $reference {list [dict get $point celsius] [dict get $point i1]}]
    set deck [file join $dir model_pnp.sp]
    set data [file join $dir model_pnp.dat]
    modelfit::write_deck $deck [modelfit::pnp_deck $header $netlist $data $currents]
    set seconds [modelfit::simulate $deck [file join $dir model_pnp.log] [list $data]]
    puts [format "model_fit: pnp block ran in %.1f s" $seconds]
    set pnp [modelfit::pnp_measure [modelfit::read_pnp $data] $currents $params]

    # Place Q2 at its own current
    # Q2 carries I2 + I3 in the core, so its VBE there is the core's V(nb). The block's
    # slope gives that current, and Q1's VBE at I1 comes from the block.
    set vbe2 [lmap point $reference {dict get $point nb}]
    set dvbe [lmap point $reference block $pnp {expr {[dict get $point nb] - [dict get $block e1]}}]
    set q2_ratios [lmap point $reference block $pnp {
        expr {exp(([dict get $point nb] - [dict get $block nb]) / [dict get $block slope])}
    }]
    set e1_match [modelfit::largest [lmap point $reference block $pnp {
        expr {[dict get $block e1] - [dict get $point e1]}
    }]]

    # Fit the temperature terms
    puts "model_fit: fitting"
    set fits [dict create vbe2 [modelfit::fit_vbe $temps $vbe2] dvbe [modelfit::fit_dvbe $temps $dvbe]]
    foreach name {vos kp1 kp2 iq} {
        dict set fits $name [modelfit::fit_quadratic $name $temps [lmap point $reference {dict get $point $name}]]
    }
    set lr [modelfit::line_regulation $supply $params]

    # Assemble and write the card
    set card [dict merge [dict get $fits vbe2 params] [dict get $fits dvbe params] [dict get $fits vos params] \
        [modelfit::fit_k3 $points $rho_ref]]
    foreach name {rho_base rho_b4 rho_b3 rho_b2 rho_b1 rho_b0 r1} {
        foreach power {0 1 2} {
            dict set card ${name}_a$power [dict get $params ${name}_a$power]
        }
    }
    set card [dict merge $card [dict get $fits kp1 params] [dict get $fits kp2 params]]
    dict set card lr $lr
    dict set card vdd_fit $vdd
    set card [dict merge $card [dict get $fits iq params]]
    dict set card cout $cap
    dict set card vcomp [modelfit::compliance $compliance]
    dict set card vlogic $vlogic
    modelfit::write_card [file join $dir pucbandgap_fit.mod] $card

    # Compare the model with the two fitted codes
    set check 0.0
    foreach code $codes {
        foreach point [dict get $points $code] {
            set vref [modelfit::vref $card $code [dict get $point celsius] $vdd]
            set check [expr {max($check, abs($vref - [dict get $point vref]))}]
        }
    }

    # Collect the figures
    set room [lsearch -real -exact $temps $tempco::troom]
    set room_point [lindex $reference $room]
    set q2_ratio [lindex $q2_ratios $room]
    set figures [modelfit::pnp_figures $pnp]
    dict set figures r2_r1_16 [lindex [dict get [dict get $string measured] $rho_code] $room 2]
    dict set figures vos_mv [expr {[dict get $room_point vos] * 1e3}]
    dict set figures k3 [dict get $room_point k3]
    dict set figures k3_rho [dict get $card k3_rho]
    dict set figures k2 [expr {$q2_ratio - [dict get $room_point k3]}]
    dict set figures q2_ratio $q2_ratio
    dict set figures gain_k [expr {[dict get $room_point k3] * [dict get $room_point rho]}]
    dict set figures i1_ua [expr {[dict get $room_point i1] * 1e6}]
    dict set figures vbe2_mv [expr {[lindex $vbe2 $room] * 1e3}]
    dict set figures dvbe_mv [expr {[lindex $dvbe $room] * 1e3}]
    dict set figures r1_kohm [expr {[dict get $card r1_a0] / 1e3}]
    dict set figures kp1 [dict get $room_point kp1]
    dict set figures kp2 [dict get $room_point kp2]
    dict set figures iq_ua [expr {[dict get $room_point iq] * 1e6}]
    dict set figures lr_mv_per_v [expr {$lr * 1e3}]
    dict set figures cout_pf [expr {$cap * 1e12}]
    dict set figures vcomp [dict get $card vcomp]
    dict set figures e1_match_uv [expr {$e1_match * 1e6}]
    set residuals [modelfit::vref_residuals $card $reference $points $fits $string]
    dict for {name value} $residuals {
        dict set figures residual_${name}_mv [expr {$value * 1e3}]
    }
    dict set figures r1_residual_ppm [expr {[modelfit::largest [dict get $string r1_residuals]] * 1e6}]
    foreach name {kp1 kp2 iq} {
        set scale [modelfit::largest [lmap point $reference {dict get $point $name}]]
        set worst [modelfit::largest [dict get $fits $name residuals]]
        dict set figures ${name}_residual_pct [expr {$worst / $scale * 100}]
    }
    dict set figures fit_residual_mv [expr {[tcl::mathfunc::max {*}[dict values $residuals]] * 1e3}]
    dict set figures model_check_mv [expr {$check * 1e3}]
    return [dict create params $card figures $figures]
}
