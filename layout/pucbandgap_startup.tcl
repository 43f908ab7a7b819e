# pucbandgap start-up layout

# Size the MOS devices (w is the width of one finger)
set kick_nf 3
set kick [list w 0.42 l 20 nf $kick_nf topc 1 botc 0]
set kick_rows 4
set replica [list w 30 l 7.5 nf 2 topc 1 botc 0]
set replica_end [list w 30 l 7.5 nf 1 topc 1 botc 0]
set reference_l 4
set injector_l 4.4

# Size the passive devices
set res_w 0.69
set res_l 35
set res_units 15
set res_pitch 1.17
set pnp_pitch 6.44
set pnp_size 6.7

# Record the drawing of the kit's procedures (um)
set res_guard 0.265
set contact_lo 17.445
set contact_hi 19.55
set contact_half 0.295

# Set the spacing (um)
# NMOS rings sit 50 nm apart (hvntm.2), and PMOS rings keep 1.1 um from
# NMOS rings (diff/tap.20).
set margin 0.475
set well_gap 1.1
set ring_gap 0.05
set band_gap 0.7

source [file join [file dirname [info script]] draw.tcl]
begin_cell pucbandgap_startup

# Read the middle of a device's channel
proc channel_mid {name} {
    return [expr {([gate $name bottom] + [gate $name top]) / 2.0}]
}

# Stack the kick chain rows on shared ring bars
# The strips of each row stay unwired, so its three fingers are three units
# in series, and the rows are joined end to end.
set y $margin
for {set row 1} {$row <= $kick_rows} {incr row} {
    set params $kick
    if {$row > 1} {
        lappend params gbc 0
    }
    place KR$row pfet_g5v0d10v5 $params $margin $y
    set y [ring KR$row top]
}
set kick_top $y
set right [ring KR1 right]

# Place the replica row with a dummy at each end
set cursor $margin
set row_y [expr {$kick_top + $well_gap}]
set turned 0
set anchor bottom
next DMSa nfet_g5v0d10v5 [concat $replica_end viagl 100 viagt 90]    ;# left dummy, vss tie
next MSa  nfet_g5v0d10v5 [concat $replica glc 0] $ring_gap           ;# replica unit
next MSb  nfet_g5v0d10v5 [concat $replica glc 0] $ring_gap           ;# replica unit
next DMSb nfet_g5v0d10v5 [concat $replica_end glc 0] $ring_gap       ;# right dummy

# Stack the reference PMOS on the kick chain's top bar, beside the replica row
set stack_x [expr {[ring DMSb right] + $well_gap}]
set small [list nf 1 topc 1 botc 0 gbc 0]
place MPU pfet_g5v0d10v5 [concat [list w 2 l $reference_l] $small] $stack_x $kick_top
place MPR pfet_g5v0d10v5 [concat [list w 0.5 l $reference_l] $small viagr 100] $stack_x [ring MPU top]
place MPM pfet_g5v0d10v5 [concat [list w 0.5 l $reference_l] $small] $stack_x [ring MPR top]

# Stack the NMOS column against the right dummy, injectors on the right edge
set column_x [expr {[ring DMSb right] + $ring_gap}]
place MNB nfet_g5v0d10v5 [list w 2 l $reference_l nf 1 topc 1 botc 0 glc 0] \
    $column_x [expr {[ring MPM top] + $well_gap}]
set below MNB
foreach {name l} [list MC $reference_l MI1 $injector_l MI2 $injector_l MI3 $reference_l] {
    place $name nfet_g5v0d10v5 [list w 0.42 l $l nf 1 topc 1 botc 0 glc 0 gbc 0] \
        $column_x [expr {[ring $below top] + $ring_gap}]
    set below $name
}
place MNW nfet_g5v0d10v5 [list w 8 l $reference_l nf 2 topc 1 botc 0 glc 0 gbc 0] \
    $column_x [expr {[ring MI3 top] + $ring_gap}]
set right [expr {max($right, [ring MNW right])}]
set edge [expr {$right + $margin}]

# Place the pnp array over the replica row
set q_x0 $margin
set q_y0 [expr {[ring DMSa top] + $band_gap}]
set pnp_span [expr {2 * $pnp_pitch + $pnp_size}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 QS nx 3 ny 3 ;# QS1 to QS9
centre QS [expr {$q_x0 + $pnp_span / 2.0}] [expr {$q_y0 + $pnp_span / 2.0}]

# Place RW beside it, turned so that the strips run across
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 RW w $res_w l $res_l nx $res_units \
    viagt 100 viagb 100 viagl 90 viagr 90                            ;# RW1 to RW15
select cell RW
clockwise 90
lassign [instance list abutment RW] ax1 ay1 ax2 ay2
set res_x [expr {$right - ($ax2 - $ax1) / 2.0}]
set res_y [expr {$q_y0 + $res_guard + ($ay2 - $ay1) / 2.0}]
select clear
centre RW $res_x $res_y
set res_left [expr {$right - ($ax2 - $ax1)}]
set top [expr {max($q_y0 + $pnp_span, $res_y + ($ay2 - $ay1) / 2.0 + $res_guard)}]
puts [format "layout: startup %.2f x %.2f um, %.0f um2" $edge $top [expr {$edge * $top}]]

# Cover the kick rows and the PMOS stack with one n-well
rect nwell 0 0 $edge [expr {$kick_top + $margin}]
rect nwell [expr {$stack_x - $margin}] $kick_top [expr {[ring MPM right] + $margin}] \
    [expr {[ring MPM top] + $margin}]

# Join the kick rows end to end on metal2
for {set row 1} {$row < $kick_rows} {incr row} {
    set upper KR[expr {$row + 1}]
    set k [expr {$row % 2 ? 0 : $kick_nf}]
    set x [strip KR$row $k]
    via via1 $x [channel_mid KR$row]
    via via1 $x [channel_mid $upper]
    wire metal2 $x [channel_mid KR$row] $x [channel_mid $upper] 0.3
}

# Tie the first kick strip to its ring on vdd
set x [strip KR1 $kick_nf]
rect locali $x [gate KR1 bottom] [ring KR1 right] [gate KR1 top]

# Join every kick gate on a bus, which rises to ns once ns is routed
set bus_x [expr {([strip KR1 1] + [strip KR1 2]) / 2.0}]
set top_bar [bar KR$kick_rows]
for {set row 1} {$row <= $kick_rows} {incr row} {
    rect metal1 [expr {[strip KR$row 0] + 0.165}] [expr {[bar KR$row] - 0.115}] \
        [expr {[strip KR$row $kick_nf] - 0.165}] [expr {[bar KR$row] + 0.115}]
    via via1 $bus_x [bar KR$row]
}
wire metal2 $bus_x [expr {[bar KR1] - 0.2}] $bus_x [expr {$top_bar + 0.2}] 0.3

# Tie the replica dummies
# DMSb's plate stops short of its right ring, where the ns wire of the
# column runs, and reaches the ring on local interconnect instead.
tie DMSa left
tie DMSb none
rect locali [strip DMSb 1] [gate DMSb bottom] [ring DMSb right] [gate DMSb top]

# Join the pnp array to DMSa's top ring and the resistor ring on vss
rect metal1 [expr {$q_x0 + 1.0}] [expr {[ring DMSa top] - 0.1}] [expr {$q_x0 + 3.0}] [expr {$q_y0 + 0.6}]
rect metal1 [expr {$q_x0 + $pnp_span - 0.5}] [expr {$q_y0 + 5.0}] \
    [expr {$res_left + 0.1}] [expr {$q_y0 + 7.0}]

# Mesh vss over the pnp rings
pnp_mesh $q_x0 $q_y0 $pnp_pitch $pnp_size

# Join the nine emitters on ns with a metal2 grid
set qx {}
set qy {}
for {set i 0} {$i < 3} {incr i} {
    lappend qx [expr {$q_x0 + $pnp_pitch * $i + $pnp_size / 2.0}]
    lappend qy [expr {$q_y0 + $pnp_pitch * $i + $pnp_size / 2.0}]
}
foreach y $qy {
    foreach x $qx {
        via via1 $x $y 0.5 0.5
    }
    wire metal2 [expr {[lindex $qx 0] - 0.3}] $y [expr {[lindex $qx 2] + 0.3}] $y 0.5
}
set ns_x [lindex $qx 1]
wire metal2 $ns_x [expr {[lindex $qy 0] - 1.2}] $ns_x [lindex $qy 2] 0.5

# Connect the replica gates on vn and run vn to the right edge
set vn_y [bar MSa]
wire metal2 [expr {[strip MSa 0] + 0.3}] $vn_y $edge $vn_y
foreach name {MSa MSb} {
    for {set k 0} {$k < 2} {incr k} {
        set gx [expr {([strip $name $k] + [strip $name [expr {$k + 1}]]) / 2.0}]
        via via1 $gx $vn_y 6.9
    }
}

# Run the replica sources on ns and its drains on s
set s_low_y [expr {([gate MSa bottom] + [gate MPU top]) / 2.0}]
set ns_y [expr {([bar MI1] + [gate MI2 bottom]) / 2.0}]
set s_y [expr {([bar MI2] + [gate MI3 bottom]) / 2.0}]
set s_x [expr {([gate MC left] + [gate MC right]) / 2.0}]
wire metal2 [expr {$ns_x - 0.3}] $ns_y [expr {$column_x + 0.2}] $ns_y
wire metal2 [expr {[strip MSa 1] - 0.3}] $s_y [expr {$s_x + 0.2}] $s_y
wire metal2 [expr {[strip MSa 1] - 0.3}] $s_low_y [expr {[strip MPU 1] + 0.2}] $s_low_y
foreach name {MSa MSb} {
    foreach k {0 2} {
        via via1 [strip $name $k] $ns_y 0 0.6
    }
    foreach y [list $s_y $s_low_y] {
        via via1 [strip $name 1] $y 0 0.6
    }
}
via via1 [strip MPU 1] $s_low_y

# Lift ns from the replica to the pnp array on metal3
set riser_top [expr {[lindex $qy 0] - 1.0}]
wire metal3 $ns_x $ns_y $ns_x $riser_top 0.5
via via2 $ns_x $ns_y
via via2 $ns_x $riser_top

# Lift the kick gate bus to ns on metal3
# The gates couple about 70 fF to the n-well, so they sit on ns, which the nine
# pnp units hold through a supply edge, and not on the reference's nb.
via via2 $bus_x $top_bar
wire metal3 $bus_x $top_bar $bus_x $ns_y 0.4
via via2 $bus_x $ns_y

# Tie the PMOS sources to their rings on vdd
foreach name {MPU MPR MPM} {
    rect locali [ring $name left] [gate $name bottom] [strip $name 0] [gate $name top]
}

# Connect the PMOS gates on pm and close the MPM diode
set pm_x [expr {([gate MPU left] + [gate MPU right]) / 2.0}]
wire metal1 $pm_x [expr {[bar MPU] - 0.115}] $pm_x [expr {[bar MPM] + 0.115}] 0.23
diode MPM

# Close the NMOS diodes and tie the MNB source to the dummy's ring
diode MNB
diode MC
rect locali [ring DMSb right] [gate MNB bottom] [strip MNB 0] [gate MNB top]

# Connect the column gates on s
wire metal1 $s_x [expr {[bar MC] - 0.115}] $s_x [expr {[bar MI3] + 0.115}] 0.23
via via1 $s_x $s_y

# Join the MC and injector sources on ns along the left ring
foreach name {MC MI1 MI2} {
    set y [channel_mid $name]
    wire metal1 $column_x $y [strip $name 0] $y 0.23
}
wire metal1 $column_x [expr {[channel_mid MC] - 0.115}] $column_x [expr {[channel_mid MI2] + 0.115}] 0.23
via via1 $column_x $ns_y

# Run the injector outputs to the right edge
foreach {name k} {MI1 1 MI2 1 MI3 0} {
    set y [channel_mid $name]
    via via1 [strip $name $k] $y
    wire metal2 [strip $name $k] $y $edge $y 0.3
    lappend outputs $y
}
lassign $outputs vp_y vpc_y vnc_y

# Run vdd from the PMOS ring up to the MI3 drain
set vdd_x [ring MPR right]
set vdd_top [channel_mid MI3]
wire metal1 $vdd_x [gate MPR bottom] $vdd_x [expr {$vdd_top + 0.115}] 0.23
wire metal1 [strip MI3 1] $vdd_top $vdd_x $vdd_top 0.23

# Connect nb: kick end, MPR drain, MNB diode and MNW gates
set nb_x [strip KR$kick_rows $kick_nf]
set mnb_y [channel_mid MNB]
via via1 $nb_x [channel_mid KR$kick_rows]
wire metal2 $nb_x [channel_mid KR$kick_rows] $nb_x [expr {$mnb_y + 0.15}] 0.3
foreach name {MPR MNB} {
    set y [channel_mid $name]
    via via1 [strip $name 1] $y
    wire metal2 [strip $name 1] $y $nb_x $y 0.3
}
via via2 $nb_x $mnb_y
wire metal3 $nb_x $mnb_y $nb_x [bar MNW] 0.4
via via2 $nb_x [bar MNW]
wire metal2 [expr {[strip MNW 0] + 0.3}] [bar MNW] $nb_x [bar MNW] 0.3
for {set k 0} {$k < 2} {incr k} {
    set gx [expr {([strip MNW $k] + [strip MNW [expr {$k + 1}]]) / 2.0}]
    via via1 $gx [bar MNW] [expr {$reference_l - 0.6}]
}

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

# Tie the top strip's left end to the ring on vss
set res_end [expr {$res_x - ($ax2 - $ax1) / 2.0 - 0.1}]
rect metal1 $res_end [expr {[lindex $strip_y end] - $contact_half}] \
    [expr {$res_x - $contact_lo}] [expr {[lindex $strip_y end] + $contact_half}]

# Connect MNW: drain on pm, sources on rw
set pm_y [expr {[gate MNW bottom] + 0.8}]
set rw_y [expr {[gate MNW bottom] + 2.4}]
via via1 [strip MNW 1] $pm_y 0 0.6
wire metal2 [strip MNW 1] $pm_y [expr {$head_x + 0.2}] $pm_y 0.3
wire metal2 [expr {[strip MNW 0] - 0.2}] $rw_y [expr {[strip MNW 2] + 0.2}] $rw_y 0.3
foreach k {0 2} {
    via via1 [strip MNW $k] $rw_y 0 0.6
}

# Drop pm to the MPM diode
set mpm_y [channel_mid MPM]
via via1 [strip MPM 1] $mpm_y
wire metal2 [strip MPM 1] $mpm_y [expr {$head_x + 0.2}] $mpm_y 0.3
wire metal3 $head_x $mpm_y $head_x $pm_y 0.4
via via2 $head_x $mpm_y
via via2 $head_x $pm_y

# Lift rw to the resistor
set turn_y [expr {$head_y - 0.9}]
via via1 $head_x $head_y 0.8 0.3
wire metal2 $head_x $turn_y $head_x $head_y 0.4
wire metal3 $head_x $rw_y $head_x $turn_y 0.4
via via2 $head_x $rw_y
via via2 $head_x $turn_y

# Label s and ns for probing
foreach {net x y} [list s [strip MSb 1] $s_y ns [strip MSb 0] $ns_y] {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c metal2
}

# Label every port on metal, in the subcircuit's order
set port_x [expr {$edge - 0.3}]
label_ports [list \
    vdd metal1 $vdd_x [expr {([ring MPM top] + [ring MNB bottom]) / 2.0}] \
    vss metal1 [ring DMSa left] [channel_mid DMSa] \
    vn  metal2 $port_x $vn_y \
    vp  metal2 $port_x $vp_y \
    vpc metal2 $port_x $vpc_y \
    vnc metal2 $port_x $vnc_y]
finish_cell pucbandgap_startup
quit -noprompt
