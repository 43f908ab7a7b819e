# pucbandgap start-up layout

# Size the MOS devices (w is the width of one finger)
set kick_rows 8
set kick_nf 3
set kick [list w 0.42 l 20 nf $kick_nf guard 0 topc 0 botc 0]
set replica [list w 5 l 7.5 nf 2 topc 1 botc 0]
set replica_end [list w 5 l 7.5 nf 1 topc 1 botc 0]
set reference_w 0.5
set reference_l 4
set injector_w 2.31
set injector_l 4.4
set switch_l 8

# Size the passive devices
set res_w 0.69
set res_l 35
set res_units 30
set res_pitch 1.17
set pnp_units 2
set pnp_pitch 6.44
set pnp_size 6.7

# Record the drawing of the kit's procedures (um)
# The insets run from a ring's centre line to a diffusion's end, to the far
# edge of a gate contact bar, and to a diffusion edge without a bar.
set res_guard 0.265
set contact_lo 17.445
set contact_hi 19.55
set contact_half 0.295
set gate_reach 0.485
set endcap 0.13
set tap_inset 0.525
set bar_inset 0.53
set top_inset 0.655

# Set the spacing (um)
# NMOS rings sit 50 nm apart (hvntm.2), and PMOS rings keep 1.1 um from
# NMOS rings (diff/tap.20).
set margin 0.475
set well_gap 1.1
set ring_gap 0.05
set band_gap 0.7
set row_gap 0.3
set poly_gap 0.21
set device_gap 0.5
set riser_pitch 1.0

source [file join [file dirname [info script]] draw.tcl]
begin_cell pucbandgap_startup

# Read the middle of a device's channel
proc channel_mid {name} {
    return [expr {([gate $name bottom] + [gate $name top]) / 2.0}]
}

# Read the gate range of one finger
proc finger {name k} {
    return [list [expr {[strip $name $k] + 0.145}] [expr {[strip $name [expr {$k + 1}]] - 0.145}]]
}

# Stack the kick rows on a 0.72 um pitch in one n-well
# The rows have no rings of their own. Their gates are one poly sheet per
# finger column, contacted under the first row, and the strips stay unwired,
# so each row is three units in series.
set ring_left $margin
set x0 [expr {$ring_left + $tap_inset}]
set y [expr {$margin + $bar_inset + $gate_reach}]
for {set row 1} {$row <= $kick_rows} {incr row} {
    set params $kick
    if {$row == 1} {
        dict set params botc 1
    }
    place_bare KR$row pfet_g5v0d10v5 $params $x0 $y
    set y [expr {$y + 0.42 + $row_gap}]
}
set ring_right [expr {[strip KR1 $kick_nf] + 0.145 + $tap_inset}]

# Place the PMOS row above the kick rows
# MPM and MPR share a two-finger device with vdd in the middle, and MPU sits
# just left of it. MPU stays a device of its own with one finger, because
# narrower fingers fall in another model bin. MXP and MXPC share a two-finger
# device at the core side.
set p_y [expr {[gate KR$kick_rows top] + $endcap + $poly_gap + $gate_reach}]
set mx_w [expr {2 * $switch_l + 3 * 0.29}]
set mx_x [expr {[strip KR1 $kick_nf] + 0.145 - $mx_w}]
set mp_w [expr {2 * $reference_l + 3 * 0.29}]
set mp_x [expr {$mx_x - $device_gap - $mp_w}]
set mpu_w [expr {$reference_l + 2 * 0.29}]
set mpu_x [expr {$mp_x - $device_gap - $mpu_w}]
place_bare MPU pfet_g5v0d10v5 [list w $reference_w l $reference_l nf 1 guard 0 topc 0 botc 1] $mpu_x $p_y
place_bare MP pfet_g5v0d10v5 [list w $reference_w l $reference_l nf 2 guard 0 topc 0 botc 1] $mp_x $p_y
place_bare MX pfet_g5v0d10v5 [list w 0.42 l $switch_l nf 2 guard 0 topc 0 botc 1] $mx_x $p_y
set well_top [expr {[gate MP top] + $top_inset}]
tap_ring mvnsubdiff $ring_left $margin $ring_right $well_top

# Place the replica row with a dummy at each end
set cursor $margin
set row_y [expr {$well_top + $well_gap}]
set turned 0
set anchor bottom
next DMSa nfet_g5v0d10v5 [concat $replica_end viagl 100 viagt 90]    ;# left dummy, vss tie
next MSa  nfet_g5v0d10v5 [concat $replica glc 0] $ring_gap           ;# replica unit on s
next MSb  nfet_g5v0d10v5 [concat $replica glc 0] $ring_gap           ;# replica unit on s
next DMSb nfet_g5v0d10v5 [concat $replica_end glc 0] $ring_gap       ;# right dummy

# Stack the NMOS column against the right dummy, switches at the bottom
# MNW's gates are contacted at the bottom, where the nb riser from MNB ends.
set column_x [expr {[ring DMSb right] + $ring_gap}]
set small [list w 0.42 nf 1 topc 1 botc 0 glc 0 gbc 0]
set below {}
foreach {name l extra} [list \
        MXNS $switch_l {} MXB $switch_l {} MXS $switch_l {} MXN $switch_l {} MXNC $switch_l {} \
        MI3 $reference_l {} MI2 $injector_l [list w $injector_w] MI1 $injector_l [list w $injector_w] \
        MC $reference_l {} \
        MNB $reference_l {w 2} MNW $reference_l {w 8 nf 2 topc 0 botc 1}] {
    set params [dict merge $small [list l $l] $extra]
    if {$below eq {}} {
        dict set params gbc 1
        set y $row_y
    } else {
        set y [expr {[ring $below top] + $ring_gap}]
    }
    place $name nfet_g5v0d10v5 $params $column_x $y
    set below $name
}
set right [expr {max($ring_right, [ring MNW right])}]
set edge [expr {$right + $margin}]

# Stand the pnp units in a column over the left dummy
set q_x0 $margin
set q_y0 [expr {[ring DMSa top] + $band_gap}]
set pnp_span [expr {($pnp_units - 1) * $pnp_pitch + $pnp_size}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 QS nx 1 ny $pnp_units ;# QS1 and QS2
centre QS [expr {$q_x0 + $pnp_size / 2.0}] [expr {$q_y0 + $pnp_span / 2.0}]

# Place RW against the column, turned so that the strips run across
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 RW w $res_w l $res_l nx $res_units \
    viagt 100 viagb 100 viagl 90 viagr 90                            ;# RW1 to RW30
select cell RW
clockwise 90
lassign [instance list abutment RW] ax1 ay1 ax2 ay2
set res_right [expr {$column_x - $band_gap - $res_guard}]
set res_x [expr {$res_right - ($ax2 - $ax1) / 2.0}]
set res_y [expr {$q_y0 + $res_guard + ($ay2 - $ay1) / 2.0}]
select clear
centre RW $res_x $res_y
set res_left [expr {$res_right - ($ax2 - $ax1)}]
set top [expr {max($q_y0 + $pnp_span, $res_y + ($ay2 - $ay1) / 2.0 + $res_guard, [ring MNW top])}]
puts [format "layout: startup %.2f x %.2f um, %.0f um2" $edge $top [expr {$edge * $top}]]

# Cover the PMOS rows with one n-well
rect nwell 0 0 $edge [expr {$well_top + $margin}]

# Fill the kick gate columns between rows
for {set row 1} {$row < $kick_rows} {incr row} {
    set upper KR[expr {$row + 1}]
    for {set k 0} {$k < $kick_nf} {incr k} {
        lassign [finger KR$row $k] gx1 gx2
        rect poly $gx1 [gate KR$row top] $gx2 [gate $upper bottom]
    }
}

# Join the kick rows end to end on metal1, vdd at the first row's left end
for {set row 1} {$row < $kick_rows} {incr row} {
    set upper KR[expr {$row + 1}]
    set k [expr {$row % 2 ? $kick_nf : 0}]
    rect metal1 [expr {[strip KR$row $k] - 0.115}] [expr {[gate KR$row top] - 0.1}] \
        [expr {[strip KR$row $k] + 0.115}] [expr {[gate $upper bottom] + 0.1}]
}
rect locali $ring_left [gate KR1 bottom] [strip KR1 0] [gate KR1 top]

# Join the kick gate contacts on pd
rect metal1 [expr {[strip KR1 0] + 0.165}] [expr {[bar KR1] - 0.115}] \
    [expr {[strip KR1 $kick_nf] - 0.165}] [expr {[bar KR1] + 0.115}]

# Tie the PMOS row sources to the ring on vdd
foreach {name k} {MPU 1 MP 1 MX 1} {
    set x [strip $name $k]
    rect locali [expr {$x - 0.085}] [gate $name bottom] [expr {$x + 0.085}] $well_top
}

# Join each gate bar of the PMOS row, and close the MPM diode on pm
rect metal1 [expr {[strip MPU 0] + 0.165}] [expr {[bar MPU] - 0.115}] \
    [strip MP 0] [expr {[bar MPU] + 0.115}]
foreach name {MP MX} {
    rect metal1 [expr {[strip $name 0] + 0.165}] [expr {[bar $name] - 0.115}] \
        [expr {[strip $name end] - 0.165}] [expr {[bar $name] + 0.115}]
}
set x [strip MP 0]
rect metal1 [expr {$x - 0.115}] [expr {[bar MP] - 0.115}] [expr {$x + 0.115}] [expr {[gate MP top] - 0.1}]
rect metal1 [expr {$x - 0.115}] [expr {[bar MP] - 0.115}] [expr {$x + 0.3}] [expr {[bar MP] + 0.115}]

# Tie the replica dummies
# DMSb's plate stops short of its right ring, where the ns wire of the
# column runs, and reaches the ring on local interconnect instead.
tie DMSa left
tie DMSb none
rect locali [strip DMSb 1] [gate DMSb bottom] [ring DMSb right] [gate DMSb top]

# Tie the column sources on vss to their rings
foreach {name side} {MXNS right MXB right MXS right MXN right MXNC left MNB left} {
    if {$side eq "left"} {
        rect locali [ring $name left] [gate $name bottom] [strip $name 0] [gate $name top]
    } else {
        rect locali [strip $name end] [gate $name bottom] [ring $name right] [gate $name top]
    }
}

# Join the pnp array to DMSa's top ring and the resistor ring on vss
rect metal1 [expr {$q_x0 + 1.0}] [expr {[ring DMSa top] - 0.1}] [expr {$q_x0 + 3.0}] [expr {$q_y0 + 0.6}]
rect metal1 [expr {$q_x0 + $pnp_size - 0.5}] [expr {$q_y0 + 5.0}] \
    [expr {$res_left + 0.1}] [expr {$q_y0 + 7.0}]

# Mesh vss over the pnp rings
pnp_mesh $q_x0 $q_y0 $pnp_pitch $pnp_size 1 $pnp_units

# Join the emitters on ns with a metal2 spine
set ns_x [expr {$q_x0 + $pnp_size / 2.0}]
set qy {}
for {set i 0} {$i < $pnp_units} {incr i} {
    lappend qy [expr {$q_y0 + $pnp_pitch * $i + $pnp_size / 2.0}]
    via via1 $ns_x [lindex $qy end] 0.5 0.5
}
wire metal2 $ns_x [expr {[lindex $qy 0] - 1.2}] $ns_x [expr {[lindex $qy end] + 0.25}] 0.5

# Connect the replica gates on vn
set vn_y [bar MSa]
set vn_x [expr {([gate DMSb left] + [gate DMSb right]) / 2.0}]
wire metal2 [expr {[strip MSa 0] + 0.3}] $vn_y [expr {$vn_x + 0.15}] $vn_y
foreach name {MSa MSb} {
    for {set k 0} {$k < 2} {incr k} {
        set gx [expr {([strip $name $k] + [strip $name [expr {$k + 1}]]) / 2.0}]
        via via1 $gx $vn_y 6.9
    }
}

# Run the replica sources and the column's sources on ns
# The wire passes between the s wire and the end of the nb riser, since the
# replica's sources stop under the vn gate bar. The s riser crosses it on metal3.
set ns_y [expr {([ring MXB top] + [ring MXS bottom]) / 2.0}]
wire metal2 [expr {$ns_x - 0.25}] $ns_y [expr {$column_x + 0.2}] $ns_y
foreach name {MSa MSb} {
    foreach k {0 2} {
        via via1 [strip $name $k] $ns_y 0 0.6
    }
}
foreach name {MXNS MI2 MI1 MC} {
    set y [channel_mid $name]
    wire metal1 $column_x $y [strip $name 0] $y 0.23
}
wire metal1 $column_x [expr {[channel_mid MXNS] - 0.115}] $column_x [expr {[channel_mid MC] + 0.115}] 0.23
via via1 $column_x $ns_y

# Lift ns over the left dummy to the pnp array on metal3
set riser_top [expr {[lindex $qy 0] - 1.0}]
wire metal3 $ns_x $ns_y $ns_x $riser_top 0.5
via via2 $ns_x $ns_y
via via2 $ns_x $riser_top

# Connect s: MSa and MSb drains, MPU drain, MXS drain, then the column gates
set s_y [channel_mid MXS]
set s_x [expr {([gate MC left] + [gate MC right]) / 2.0}]
set mp_y [expr {[gate MP bottom] + 0.25}]
via via1 [strip MSa 1] $s_y 0 0.6
via via1 [strip MSb 1] $s_y 0 0.6
via via1 [strip MXS 0] $s_y
wire metal2 [expr {[strip MSa 1] - 0.2}] $s_y [expr {$s_x + 0.15}] $s_y 0.3
via via1 [strip MPU 0] $mp_y
via via2 [strip MPU 0] $mp_y
wire metal3 [strip MPU 0] $mp_y [strip MPU 0] $s_y 0.4
via via2 [strip MPU 0] $s_y
wire metal2 $s_x [expr {$s_y - 0.15}] $s_x [bar MI3] 0.3
via via1 $s_x [bar MI3]
wire metal1 $s_x [expr {[bar MI3] - 0.115}] $s_x [expr {[bar MC] + 0.115}] 0.23
diode MC

# Connect nb: kick end, MPR, MXB, MNB and the MNW gates
set nb_x [strip MP 2]
set kick_end [expr {[gate KR$kick_rows bottom] + 0.21}]
set mxb_y [channel_mid MXB]
set mnb_y [channel_mid MNB]
via via1 [strip KR$kick_rows 0] $kick_end
wire metal2 [strip KR$kick_rows 0] $kick_end [expr {$nb_x + 0.15}] $kick_end 0.3
via via1 $nb_x $mp_y
wire metal2 $nb_x [expr {$kick_end - 0.15}] $nb_x [expr {$mxb_y + 0.15}] 0.3
wire metal2 $nb_x $mxb_y [strip MXB 0] $mxb_y 0.3
via via1 [strip MXB 0] $mxb_y
via via2 $nb_x $mxb_y
wire metal3 $nb_x $mxb_y $nb_x $mnb_y 0.4
via via2 $nb_x $mnb_y
set nb_riser [expr {[ring MNB right] + 0.6}]
wire metal2 [expr {min($nb_x, [strip MNB 1]) - 0.2}] $mnb_y [expr {$nb_riser + 0.2}] $mnb_y 0.3
via via1 [strip MNB 1] $mnb_y
diode MNB
via via2 $nb_riser $mnb_y
wire metal3 $nb_riser $mnb_y $nb_riser [bar MNW] 0.4
via via2 $nb_riser [bar MNW]
wire metal2 [expr {[strip MNW 0] + 0.3}] [bar MNW] $nb_riser [bar MNW] 0.3
for {set k 0} {$k < 2} {incr k} {
    set gx [expr {([strip MNW $k] + [strip MNW [expr {$k + 1}]]) / 2.0}]
    via via1 $gx [bar MNW] [expr {$reference_l - 0.6}]
}

# Connect pd: kick gates and the five NMOS switches
# The pd wire runs 2 um right of the switch gates' middle, clear of the s wire.
set pd_x [expr {([gate MXB left] + [gate MXB right]) / 2.0 + 2.0}]
set pd_y [expr {($well_top + [ring MXNS bottom]) / 2.0}]
via via1 $pd_x [bar KR1]
wire metal2 $pd_x [expr {[bar KR1] - 0.15}] $pd_x [expr {[bar MXNC] + 0.15}] 0.3
foreach name {MXNS MXB MXS MXN MXNC} {
    via via1 $pd_x [bar $name]
}
wire metal2 $pd_x $pd_y $edge $pd_y 0.3

# Run vdd from the ring up to the MI3 drain
set vdd_x [strip MI3 0]
set vdd_y [channel_mid MI3]
rect viali [expr {$vdd_x - 0.085}] [expr {$well_top - 0.085}] [expr {$vdd_x + 0.085}] [expr {$well_top + 0.085}]
rect metal1 [expr {$vdd_x - 0.7}] [expr {$well_top - 0.13}] [expr {$vdd_x + 0.18}] [expr {$well_top + 0.13}]
via via1 $vdd_x $well_top
via via2 $vdd_x $well_top
wire metal3 $vdd_x $well_top $vdd_x $vdd_y 0.4
via via2 $vdd_x $vdd_y
via via1 $vdd_x $vdd_y

# Join vnc: MI3 source and the MXNC drain, out to the right edge
set vnc_y [channel_mid MXNC]
via via1 [strip MI3 1] $vdd_y
via via1 [strip MXNC 1] $vnc_y
wire metal2 [strip MI3 1] $vdd_y [expr {[strip MXNC 1] + 0.15}] $vdd_y 0.3
wire metal2 [strip MXNC 1] $vnc_y [strip MXNC 1] [expr {$vdd_y + 0.15}] 0.3
wire metal2 [strip MXNC 1] $vnc_y $edge $vnc_y 0.3

# Join vn: the replica gates, down over DMSb to the MXN drain
set vn_low [channel_mid MXN]
wire metal2 $vn_x $vn_low $vn_x $vn_y 0.3
wire metal2 [expr {$vn_x - 0.15}] $vn_low [strip MXN 0] $vn_low 0.3
via via1 [strip MXN 0] $vn_low

# Join vp and vpc: the injector drains and the PMOS switches
set mx_y [expr {[gate MX bottom] + 0.21}]
set vp_y [channel_mid MI1]
set vpc_y [channel_mid MI2]
set vp_x [expr {[strip MX 2] - $riser_pitch}]
set vpc_x [strip MX 2]
foreach {name y} [list MI1 $vp_y MI2 $vpc_y] {
    via via1 [strip $name 1] $y
    wire metal2 [strip $name 1] $y $edge $y 0.3
}
foreach {k x y} [list 0 $vp_x $vp_y 2 $vpc_x $vpc_y] {
    via via1 [strip MX $k] $mx_y
    via via2 [strip MX $k] $mx_y
    wire metal3 [strip MX $k] $mx_y [expr {$x + 0.2}] $mx_y 0.4
    wire metal3 $x [expr {$mx_y - 0.2}] $x $y 0.4
    via via2 $x $y
}

# Connect MNW: drain on pm, sources on rw
set pm_y [expr {[gate MNW bottom] + 0.8}]
set rw_y [expr {[gate MNW bottom] + 2.4}]
via via1 [strip MNW 1] $pm_y 0 0.6
wire metal2 [strip MP 0] $pm_y [strip MNW 1] $pm_y 0.3
wire metal2 [expr {$res_x + $contact_lo}] $rw_y [expr {[strip MNW 2] + 0.2}] $rw_y 0.3
foreach k {0 2} {
    via via1 [strip MNW $k] $rw_y 0 0.6
}

# Lift pm from the MPM diode to the MNW drain
set pm_x [strip MP 0]
via via1 $pm_x $mp_y
via via2 $pm_x $mp_y
wire metal3 $pm_x $mp_y $pm_x $pm_y 0.4
via via2 $pm_x $pm_y

# Join the RW strips in series at alternate ends, from rw at the bottom right
set strip_y {}
for {set j 0} {$j < $res_units} {incr j} {
    lappend strip_y [expr {$res_y + ($j - ($res_units - 1) / 2.0) * $res_pitch}]
}
for {set j 0} {$j < $res_units - 1} {incr j} {
    set sign [expr {$j % 2 ? 1 : -1}]
    rect metal1 [expr {$res_x + $sign * $contact_lo}] [expr {[lindex $strip_y $j] - $contact_half}] \
        [expr {$res_x + $sign * $contact_hi}] [expr {[lindex $strip_y [expr {$j + 1}]] + $contact_half}]
}
set head_x [expr {$res_x + ($contact_lo + $contact_hi) / 2.0}]
set head_y [lindex $strip_y 0]

# Tie the top strip's right end to the ring on vss
set res_end [expr {$res_x + ($ax2 - $ax1) / 2.0 + 0.1}]
rect metal1 [expr {$res_x + $contact_lo}] [expr {[lindex $strip_y end] - $contact_half}] \
    $res_end [expr {[lindex $strip_y end] + $contact_half}]

# Lift rw from the resistor to the MNW sources
# Turn above the head, since the vn wire to MXN runs just below the resistor.
set turn_y [expr {$head_y + 0.9}]
via via1 $head_x $head_y 0.8 0.3
wire metal2 $head_x $turn_y $head_x $head_y 0.4
wire metal3 $head_x $turn_y $head_x $rw_y 0.4
via via2 $head_x $rw_y
via via2 $head_x $turn_y

# Label s and ns for probing
foreach {net x y} [list s [strip MSa 1] $s_y ns [strip MSb 0] $ns_y] {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c metal2
}

# Label every port on metal, in the subcircuit's order
set port_x [expr {$edge - 0.3}]
label_ports [list \
    vdd metal1 [expr {$vdd_x - 0.5}] $well_top \
    vss metal1 [ring DMSa left] [channel_mid DMSa] \
    vn  metal2 [expr {[strip MSa 0] + 0.5}] $vn_y \
    vp  metal2 $port_x $vp_y \
    vpc metal2 $port_x $vpc_y \
    vnc metal2 $port_x $vnc_y \
    pd  metal2 $port_x $pd_y \
    pdb metal1 [expr {[strip MX 2] - 0.5}] [bar MX]]
finish_cell pucbandgap_startup
quit -noprompt
