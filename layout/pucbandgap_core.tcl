# pucbandgap core layout

# Size the MOS devices (w is the total width over nf fingers)
set mirror_w 5
set mirror_l 20
set cascode_w 12
set cascode_narrow_w 6
set cascode_l 10
set mcp_w 300
set mcp_l 10
set mcp_nf 8
set pair_w 60
set pair_l 7.5
set pair_nf 2
set mn1c_w 20
set mn1c_l 20
set mn1c_nf 4
set pulldown_w 0.42
set mdr_l 20
set mdb_l 2
set mda_l 8
set mdc_l 8

# Size the passive devices
set res_w 0.69
set res_l 35
set r2_units 55
# List the trim segments from R2's end toward nb (bit, units, joining)
set trim_segments {{4 4 series} {3 2 series} {2 1 series} {1 2 parallel} {0 4 parallel}}
set switch_w 8.5
set switch_l 0.5
set mim_w 30
set mim_l 30
set mim_nx 2
set mim_ny 2

# Record the drawing of the kit's procedures (um)
set res_space 0.48
set res_contact 2.16
set res_well 0.83
set pnp_pitch 6.44
set pnp_size 6.7

# Set the wiring (um)
set pad 2.0
set pitch 1.0
set channel 3.0

source [file join [file dirname [info script]] draw.tcl]
begin_cell pucbandgap_core

# Count the strips and find R1
set trim_units 0
foreach segment $trim_segments {incr trim_units [lindex $segment 1]}
set count [expr {$r2_units + $trim_units + 4}]
set r1a [expr {$count / 2 - 1}]
set r2_first [expr {$r1a - 1}]
if {$r2_first % 2} {
    # An odd first part would end on the bottom edge, so R1 moves one strip left
    # to keep the jump over it on the top edge.
    incr r2_first -1
    incr r1a -1
}
set r1b [expr {$r1a + 1}]
set r2_second [expr {$r2_units - $r2_first}]
if {$r2_units % 2 == 0} {
    error "R2 needs an odd unit count so that t4 lands on the bottom edge"
}

# Derive the passive floor plan
# Offsets below follow the drawings of the kit's procedures in sky130A.tcl.
set res_pitch [expr {$res_w + $res_space}]
set res_body [expr {$res_l - 0.16}]
set res_half_w [expr {($count - 1) * $res_pitch / 2.0 + $res_w / 2.0}]
set res_half_h [expr {$res_body / 2.0 + $res_contact}]
set res_width [expr {2 * ($res_half_w + $res_well)}]
set res_height [expr {2 * ($res_half_h + $res_well)}]
set mim_pitch_x [expr {$mim_w + 3.06}]
set mim_pitch_y [expr {$mim_l + 1.6}]
set mim_width [expr {$mim_nx * $mim_pitch_x - 1.2}]
set mim_height [expr {$mim_ny * $mim_pitch_y - 1.2}]
set switch_width [expr {$switch_l + 2.28}]
set switch_height [expr {$switch_w + 2.58}]
set pnp_span [expr {2 * $pnp_pitch + $pnp_size}]
set half [expr {max($mim_width / 2.0, $res_half_w + 1.955 + $pad / 2.0 - 1.0, $res_width / 2.0) + 0.3}]
set width [grid [expr {2 * $half}]]
set xc [expr {$width / 2.0}]
set base_y 0.5
set row_top [expr {$base_y + max($switch_height, $pnp_span)}]
set switch_cy [expr {$row_top - $switch_height / 2.0}]
set join_y [expr {$row_top + 0.5}]
set res_cy [expr {$join_y + 0.7 + $res_height / 2.0}]
set res_top [expr {$res_cy + $res_height / 2.0}]
set ring_top [expr {$res_cy + $res_half_h + 0.68}]
set ring_bottom [expr {$res_cy - $res_half_h - 0.68}]
set mim_cy [expr {$base_y + 0.6 + $mim_height / 2.0}]
set mim_top [expr {$mim_cy + $mim_height / 2.0}]
set bus_y [expr {max($res_top + 0.3, $mim_top + 0.9)}]
# The nb bar keeps 1.34 um from the MIM top plates (capm.11).
set nbbar_y1 [expr {$mim_top + 1.2}]
set nbbar_y2 [expr {$nbbar_y1 + 1.3}]
set passive_top [expr {max($nbbar_y2 + 0.5, $bus_y + 0.5) + $pad}]
set pad_y [expr {$passive_top - $pad / 2.0}]
set contact_mid [expr {$res_body / 2.0 + 1.08}]

# Place the resistor array, one row of strips
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 resistors \
    w $res_w l $res_l nx $count viagt 100 viagb 100 viagl 90 viagr 90  ;# RDa, R2, R1, trim, RDb
centre resistors $xc $res_cy

# Place the trim switches under their segments
set strip_x {}
for {set i 0} {$i < $count} {incr i} {
    lappend strip_x [expr {$xc + ($i - ($count - 1) / 2.0) * $res_pitch}]
}
set sd [expr {$switch_l / 2.0 + 0.145}]
set mt0_x [expr {[lindex $strip_x end-1] - $sd}]
set switch_x {}
foreach segment $trim_segments {
    set bit [lindex $segment 0]
    set cx [expr {$mt0_x - $bit * $switch_width}]
    dict set switch_x $bit $cx
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 MT$bit \
        w $switch_w l $switch_l nf 1 viagt 100 viagb 100 viagl 90 viagr 90 ;# trim bypass switch
    centre MT$bit $cx $switch_cy
}

# Place the pnp array under R1b
set q_x0 [expr {[lindex $strip_x $r1b] - $pnp_pitch - $pnp_size / 2.0}]
set q_y0 $base_y
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 pnps nx 3 ny 3 ;# Q2, four Q1, four dummies
centre pnps [expr {$q_x0 + $pnp_span / 2.0}] [expr {$q_y0 + $pnp_span / 2.0}]

# Place the filter capacitor over the array
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 filter \
    w $mim_w l $mim_l nx $mim_nx ny $mim_ny                            ;# CF1 to CF4, vref on top
centre filter $xc $mim_cy

# Place the power-down switches left of the pnp array, under the filter
# MDR and MDB start at the filter's left edge, so that their drains reach vref
# and nb just outside it.
set mim_left [expr {$xc - $mim_width / 2.0}]
set unit [list w $pulldown_w nf 1 topc 1 botc 0]
place MDR nfet_g5v0d10v5 [concat $unit l $mdr_l viagr 100] $mim_left [expr {$base_y + 0.5}]
set row_y [expr {[ring MDR top] + 2.0}]
place MDB nfet_g5v0d10v5 [concat $unit l $mdb_l viagr 100] $mim_left $row_y
set ring_extra [expr {[ring MDR right] - [ring MDR left] - $mdr_l}]
place MDA nfet_g5v0d10v5 [concat $unit l $mda_l viagl 100 viagr 100] \
    [expr {[ring MDR right] - $mda_l - $ring_extra}] $row_y

set mos_y [expr {$passive_top + $channel}]
set anchor bottom

# Place the NMOS pair row
# Every row starts at x = 0 and is centred once drawn. Ring vias go on the
# dummies only, and a device after the first leaves out the contacts of its
# left ring side, because doubled ring contacts break licon.2, mcon.2 and m1.2.
# NMOS rings sit 50 nm apart instead of sharing one bar. On a shared bar the
# HV n+ implants of two neighbours come 0.66 um apart, and hvntm.2 asks 0.7.
set unit [list w [expr {double($pair_w) / $pair_nf}] l $pair_l nf $pair_nf topc 1 botc 0]
set cursor 0
set row_y $mos_y
set turned 0
next DMNa nfet_g5v0d10v5 [concat $unit viagl 100]              ;# left dummy, vss tie
next MN1a nfet_g5v0d10v5 [concat $unit glc 0] 0.05             ;# pair, node A side
next MN2  nfet_g5v0d10v5 [concat $unit glc 0] 0.05             ;# pair, diode on vn
next MN1b nfet_g5v0d10v5 [concat $unit glc 0] 0.05             ;# pair, node A side
next DMNb nfet_g5v0d10v5 [concat $unit glc 0] 0.05             ;# right dummy
centre_row {DMNa MN1a MN2 MN1b DMNb} $xc

# Place MDC in the channel under MN1a, its drain strip below MN1a's
# Its top ring side merges with the pair's rings, so it leaves out that side's
# contacts, and its gate bar faces down to meet the pd line.
set mdc_x [expr {[strip MN1a 1] - 0.145 - $mdc_l - $ring_extra / 2.0}]
place MDC nfet_g5v0d10v5 [list w $pulldown_w l $mdc_l nf 1 topc 0 botc 1 gtc 0 viagl 100] \
    $mdc_x [expr {[ring MN1a bottom] - 0.05}] 0 top

# Place MN1C over the pair
set unit [list w [expr {double($mn1c_w) / $mn1c_nf}] l $mn1c_l nf $mn1c_nf topc 1 botc 0 viagl 100]
set cursor 0
set row_y [expr {[ring DMNa top] + 1.5}]
next MN1C nfet_g5v0d10v5 $unit                                 ;# MN1 cascode on vnc
centre_row MN1C $xc

# Place the vp gate capacitor
# Its gate bars face the mirror and its strips the NMOS side, because gate
# wiring near the well edge couples to the substrate. Ring vias stop short
# of the corners on the left and right sides (mcon.2).
# It is split over two rows, because taller fingers leave p-diffusion more
# than 15 um from the ring's n-tap (LU.3).
set unit [list w [expr {double($mcp_w) / $mcp_nf / 2}] l $mcp_l nf $mcp_nf topc 1 botc 0 \
    viagt 100 viagb 100 viagl 90 viagr 90]
set cursor 0
set row_y [expr {[ring MN1C top] + 2.5}]
next MCPa pfet_g5v0d10v5 $unit                                 ;# vp gate capacitor, lower half
centre_row MCPa $xc
set cursor 0
set row_y [expr {[ring MCPa top] + 1.0}]
next MCP pfet_g5v0d10v5 $unit                                  ;# vp gate capacitor, upper half
centre_row MCP $xc

# Place the mirror row of stacked units, turned so that L runs up
# Each unit is one two-finger device on a shared diffusion. Its lower finger
# is the source half on vdd, its middle strip the internal node and its upper
# finger the drain half.
set unit [list w $mirror_w l $mirror_l nf 2 topc 1 botc 0]
set cursor 0
set row_y [expr {[ring MCP top] + 1.0}]
set turned 1
next DMPa  pfet_g5v0d10v5 [concat $unit viagr 100]             ;# left dummy stack
next MPB1a pfet_g5v0d10v5 [concat $unit gbc 0]                 ;# iptat1 stack
next MP1a  pfet_g5v0d10v5 [concat $unit gbc 0]                 ;# PTAT loop stack
next MPB2a pfet_g5v0d10v5 [concat $unit gbc 0]                 ;# iptat2 stack
next MP2   pfet_g5v0d10v5 [concat $unit gbc 0]                 ;# CTAT loop stack
next MP3   pfet_g5v0d10v5 [concat $unit gbc 0]                 ;# output branch stack
next MPB2b pfet_g5v0d10v5 [concat $unit gbc 0]                 ;# iptat2 stack
next MP1b  pfet_g5v0d10v5 [concat $unit gbc 0]                 ;# PTAT loop stack
next MPB1b pfet_g5v0d10v5 [concat $unit gbc 0]                 ;# iptat1 stack
next DMPb  pfet_g5v0d10v5 [concat $unit gbc 0 viagr 100]       ;# right dummy stack
set mirror_drains {MPB1a pb1 MP1a p1 MPB2a pb2 MP2 p2 MP3 p3 MPB2b pb2 MP1b p1 MPB1b pb1}
centre_row [concat DMPa [dict keys $mirror_drains] DMPb] $xc

# Place the cascode row over the track channel, ring tops lined up
set tracks {p1 p2 p3 pb1 pb2}
set track_base [expr {[ring DMPa top] + 1.0}]
set jog_y [expr {$track_base + [llength $tracks] * $pitch}]
set via_level [expr {$jog_y + 1.5}]
set strap_y [expr {$via_level - 0.5}]
set wide [list w $cascode_w l $cascode_l nf 1 topc 1 botc 0]
set narrow [list w $cascode_narrow_w l $cascode_l nf 1 topc 1 botc 0]
set cursor 0
set row_y [expr {$via_level + 1.0}]
set turned 0
next DMPCa pfet_g5v0d10v5 [concat $wide viagt 100]             ;# left dummy
set row_y [ring DMPCa top]
set anchor top
next MPB1C pfet_g5v0d10v5 [concat $wide glc 0]                 ;# iptat1 cascode
next MP1C  pfet_g5v0d10v5 [concat $wide glc 0]                 ;# PTAT loop cascode
next MP2C  pfet_g5v0d10v5 [concat $narrow glc 0]               ;# CTAT loop cascode
next MP3C  pfet_g5v0d10v5 [concat $narrow glc 0]               ;# output branch cascode
next MPB2C pfet_g5v0d10v5 [concat $wide glc 0]                 ;# iptat2 cascode
next DMPCb pfet_g5v0d10v5 [concat $wide glc 0 viagt 100]       ;# right dummy
set cascode_sources {MPB1C pb1 MP1C p1 MP2C p2 MP3C p3 MPB2C pb2}
centre_row [concat DMPCa [dict keys $cascode_sources] DMPCb] $xc
set top [expr {[ring DMPCa top] + 1.5}]
set right $width
puts [format "layout: core %.2f x %.2f um" $width $top]

# Keep the PMOS rows and their channels in one n-well, so that vp and the
# mirror tracks run over vdd and not over the substrate.
rect nwell 0 [expr {[ring MCPa bottom] - 0.475}] $right [expr {[ring DMPCa top] + 0.475}]

# Walk R2 and collect straps and node ends
set top_side 1
set straps {}
set jump {}
set side $top_side
set nodes [dict create]
set chain {}
for {set i 1} {$i <= $r2_first} {incr i} {lappend chain $i}
for {set i 0} {$i < $r2_second} {incr i} {lappend chain [expr {$r1b + 1 + $i}]}
set previous {}
foreach index $chain {
    if {$previous ne ""} {
        if {$index == $previous + 1} {
            lappend straps [list $previous $index $side]
        } else {
            set jump [list $previous $index $side]
        }
    }
    set side [expr {1 - $side}]
    set previous $index
}
dict set nodes t4 [list $previous $side]
if {[lindex $jump 2] != $top_side} {
    error "the jump over R1 must sit on the top edge"
}

# Join R1 on the jump side
lappend straps [list $r1a $r1b $top_side]

# Walk the trim segments, each node keeping every strip of its strap
set node t4
set node_strips [list $previous]
set index [expr {$previous + 1}]
set names {t4 t3 t2 t1 t0 nb}
set position 0
foreach segment $trim_segments {
    lassign $segment bit units mode
    set first $index
    set last [expr {$index + $units - 1}]
    if {$mode eq "parallel"} {
        lappend straps [list [lindex $node_strips 0] $last $side]
        for {set i $first} {$i <= $last} {incr i} {lappend node_strips $i}
        dict set nodes $node [list $node_strips $side]
        set side [expr {1 - $side}]
        set node_strips {}
        for {set i $first} {$i <= $last} {incr i} {lappend node_strips $i}
    } else {
        lappend straps [list [lindex $node_strips end] $first $side]
        dict set nodes $node [list [concat $node_strips $first] $side]
        for {set i $first} {$i < $last} {incr i} {
            set side [expr {1 - $side}]
            lappend straps [list $i [expr {$i + 1}] $side]
        }
        set side [expr {1 - $side}]
        set node_strips [list $last]
    }
    incr position
    set node [lindex $names $position]
    dict set nodes $node [list $node_strips $side]
    set index [expr {$last + 1}]
}
if {$mode eq "parallel"} {
    lappend straps [list [lindex $node_strips 0] [lindex $node_strips end] $side]
}

# Locate the contact rows
set contact_half 0.295
set contact_lo [expr {$res_body / 2.0 + 0.025}]
set contact_hi [expr {$res_body / 2.0 + 2.13}]
set row_lo(1) [expr {$res_cy + $contact_lo}]
set row_hi(1) [expr {$res_cy + $contact_hi}]
set row_lo(0) [expr {$res_cy - $contact_hi}]
set row_hi(0) [expr {$res_cy - $contact_lo}]
set row_mid(1) [expr {$res_cy + $contact_mid}]
set row_mid(0) [expr {$res_cy - $contact_mid}]

# Join series units at alternate ends
foreach strap $straps {
    lassign $strap from to s
    rect metal1 [expr {[lindex $strip_x $from] - $contact_half}] $row_lo($s) \
        [expr {[lindex $strip_x $to] + $contact_half}] $row_hi($s)
}

# Tie both resistor dummies to the guard ring
set ring_in_y [expr {$res_half_h + 0.45}]
foreach index [list 0 [expr {$count - 1}]] {
    set dx [lindex $strip_x $index]
    rect metal1 [expr {$dx - $contact_half}] $row_lo(1) \
        [expr {$dx + $contact_half}] [expr {$res_cy + $ring_in_y + 0.1}]
    rect metal1 [expr {$dx - $contact_half}] [expr {$res_cy - $ring_in_y - 0.1}] \
        [expr {$dx + $contact_half}] $row_hi(0)
}

# Jump over R1 on metal2
lassign $jump from to s
via via1 [lindex $strip_x $from] $row_mid($s) 0.3 0.8
via via1 [lindex $strip_x $to] $row_mid($s) 0.3 0.8
wire metal2 [lindex $strip_x $from] $row_mid($s) [lindex $strip_x $to] $row_mid($s)

# Connect the switch terminals and gates
set sd_via_y [expr {$switch_cy + $switch_w / 2.0 - 0.6}]
set gate_via_y [expr {$switch_cy - $switch_w / 2.0 - 0.275}]
set gate_half [expr {min(0.3, $switch_l / 2.0 - 0.05)}]
set targets [dict create]
set previous_node t4
set position 0
foreach segment $trim_segments {
    set bit [lindex $segment 0]
    set cx [dict get $switch_x $bit]
    incr position
    set next_node [lindex $names $position]
    dict lappend targets $previous_node [expr {$cx - $sd}]
    dict lappend targets $next_node [expr {$cx + $sd}]
    foreach sx [list [expr {$cx - $sd}] [expr {$cx + $sd}]] {
        via via1 $sx $sd_via_y 0.26 0.8
        wire metal2 $sx $sd_via_y $sx $join_y 0.32
    }
    # Run the gate to the bottom edge
    rect metal1 [expr {$cx - $gate_half - 0.04}] [expr {$gate_via_y - 0.13}] \
        [expr {$cx + $gate_half + 0.04}] [expr {$gate_via_y + 0.13}]
    rect metal2 [expr {$cx - $gate_half - 0.06}] [expr {$gate_via_y - 0.19}] \
        [expr {$cx + $gate_half + 0.06}] [expr {$gate_via_y + 0.19}]
    rect via1 [expr {$cx - $gate_half}] [expr {$gate_via_y - 0.13}] \
        [expr {$cx + $gate_half}] [expr {$gate_via_y + 0.13}]
    rect metal2 [expr {$cx - 0.75}] 0 [expr {$cx + 0.75}] 1.5
    wire metal2 $cx 0 $cx $gate_via_y
    set previous_node $next_node
}

# Drop the trim nodes to the switches
foreach node $names {
    lassign [dict get $nodes $node] strips s
    set xs [dict get $targets $node]
    set mean [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set best [lindex $strips 0]
    foreach index $strips {
        if {abs([lindex $strip_x $index] - $mean) < abs([lindex $strip_x $best] - $mean)} {
            set best $index
        }
    }
    dict set nodes $node [list $strips $s $best]
    set node_x [lindex $strip_x $best]
    via via1 $node_x $row_mid($s) 0.3 0.8
    wire metal2 $node_x $row_mid($s) $node_x $join_y
    set x1 [expr {min($node_x, [lindex $xs 0])}]
    set x2 [expr {max($node_x, [lindex $xs end])}]
    wire metal2 [expr {$x1 - 0.2}] $join_y [expr {$x2 + 0.2}] $join_y
}

# Route na up and e1 down
set na_x [lindex $strip_x [expr {$r1a - 2}]]
set r1a_x [lindex $strip_x $r1a]
set e1_x [lindex $strip_x $r1b]
via via1 $r1a_x $row_mid(0) 0.3 0.8
wire metal2 $r1a_x $row_mid(0) $r1a_x $join_y
wire metal2 [expr {$na_x - 0.2}] $join_y [expr {$r1a_x + 0.2}] $join_y
wire metal2 $na_x $join_y $na_x $passive_top
via via1 $e1_x $row_mid(0) 0.3 0.8

# Loop e1 around Q2 through the four Q1 emitters
set qx {}
set qy {}
for {set i 0} {$i < 3} {incr i} {
    lappend qx [expr {$q_x0 + $pnp_pitch * $i + $pnp_size / 2.0}]
    lappend qy [expr {$q_y0 + $pnp_pitch * $i + $pnp_size / 2.0}]
}
foreach {i j} {1 0  0 1  2 1  1 2  1 1} {
    via via1 [lindex $qx $i] [lindex $qy $j] 0.5 0.5
}
wire metal2 $e1_x $row_mid(0) $e1_x [lindex $qy 2]
wire metal2 [expr {[lindex $qx 0] - 0.2}] [lindex $qy 2] [expr {[lindex $qx 1] + 0.2}] [lindex $qy 2]
wire metal2 [lindex $qx 0] [lindex $qy 2] [lindex $qx 0] [lindex $qy 0]
wire metal2 [expr {[lindex $qx 0] - 0.2}] [lindex $qy 0] [expr {[lindex $qx 2] + 0.2}] [lindex $qy 0]
wire metal2 [lindex $qx 2] [lindex $qy 0] [lindex $qx 2] [lindex $qy 1]

# Lead nb out of Q2 to its pad
set nb_x [expr {([lindex $qx 1] + [lindex $qx 2]) / 2.0}]
wire metal2 [expr {[lindex $qx 1] - 0.2}] [lindex $qy 1] [expr {$nb_x + 0.2}] [lindex $qy 1]
wire metal2 $nb_x [lindex $qy 1] $nb_x $passive_top

# Bus nb to the T0 strap
lassign [dict get $nodes nb] strips s best
set nb_strap_x [lindex $strip_x [lindex $strips end]]
via via1 $nb_strap_x $row_mid($s) 0.3 0.8
wire metal2 $nb_strap_x $row_mid($s) $nb_strap_x [expr {$bus_y + 0.2}]
wire metal2 [expr {$nb_x - 0.2}] $bus_y [expr {$nb_strap_x + 0.2}] $bus_y

# Tie the dummy emitters
foreach {i j} {0 0  2 0  0 2  2 2} {
    set ex [lindex $qx $i]
    set ey [lindex $qy $j]
    rect metal1 [expr {$ex - 2.2}] [expr {$ey - 0.4}] [expr {$ex - 1.3}] [expr {$ey + 0.4}]
}

# Mesh vss over the pnp rings
pnp_mesh $q_x0 $q_y0 $pnp_pitch $pnp_size
set q_hi [expr {$q_y0 + $pnp_span - 0.13}]

# Strap the switch and pnp rings to the array ring
set strap_lo [expr {$row_top - 0.4}]
set strap_hi [expr {$ring_bottom + 0.3}]
dict for {bit cx} $switch_x {
    rect metal1 [expr {$cx - 0.4}] $strap_lo [expr {$cx + 0.4}] $strap_hi
}
for {set k 0} {$k <= 3} {incr k} {
    set sx [expr {$q_x0 + min(max($pnp_pitch * $k, 0.9), $pnp_span - 0.9)}]
    rect metal1 [expr {$sx - 0.5}] [expr {$q_hi - 0.5}] [expr {$sx + 0.5}] $strap_hi
}

# Join the capacitor plates (nb on metal3, vref on metal4)
set mim_right [expr {$xc + $mim_width / 2.0}]
set stub_top [expr {$mim_top + 0.6}]
rect metal3 $mim_left $nbbar_y1 $mim_right $nbbar_y2
set vbar_y1 [expr {$nbbar_y2 + 0.5}]
set vref_x [lindex $strip_x 1]
set pad_half [expr {$pad / 2.0}]
rect metal4 [expr {min($mim_left, $vref_x - $pad_half)}] $vbar_y1 \
    [expr {max($mim_right, $vref_x + $pad_half)}] $passive_top
for {set c 0} {$c < $mim_nx} {incr c} {
    set m3_left [expr {$mim_left + $c * $mim_pitch_x}]
    set plate_x [expr {$m3_left + 0.2 + $mim_w / 2.0}]
    set bottom_x [expr {$m3_left + $mim_w + 1.6}]
    rect metal4 [expr {$plate_x - 0.26}] [expr {$stub_top - 0.1}] [expr {$plate_x + 0.26}] $vbar_y1
    rect metal4 [expr {$bottom_x - 0.26}] [expr {$stub_top - 0.1}] [expr {$bottom_x + 0.26}] $nbbar_y2
    rect via3 [expr {$bottom_x - 0.16}] [expr {$nbbar_y1 + 0.2}] [expr {$bottom_x + 0.16}] [expr {$nbbar_y2 - 0.2}]
}
rect via2 [expr {$nb_x - 0.2}] [expr {$nbbar_y1 + 0.2}] [expr {$nb_x + 0.2}] [expr {$nbbar_y2 - 0.2}]

# Draw the top pads
set vss_x [expr {[lindex $strip_x 0] - 1.3}]
foreach px [list $vss_x $vref_x $na_x $nb_x] {
    rect metal2 [expr {$px - $pad_half}] [expr {$passive_top - $pad}] [expr {$px + $pad_half}] $passive_top
}

# Route vref to its pad and the top plates
via via1 $vref_x $row_mid(1) 0.3 0.8
wire metal2 $vref_x $row_mid(1) $vref_x $passive_top
rect metal3 [expr {$vref_x - $pad_half}] [expr {$passive_top - $pad}] [expr {$vref_x + $pad_half}] $passive_top
rect via2 [expr {$vref_x - 0.5}] [expr {$pad_y - 0.5}] [expr {$vref_x + 0.5}] [expr {$pad_y + 0.5}]
rect via3 [expr {$vref_x - 0.5}] [expr {$pad_y - 0.5}] [expr {$vref_x + 0.5}] [expr {$pad_y + 0.5}]

# Route vss to its pad
rect metal1 [expr {$vss_x - 0.3}] [expr {$ring_top - 0.23}] [expr {$xc - $res_half_w - 0.2}] [expr {$ring_top + 0.5}]
via via1 $vss_x [expr {$ring_top + 0.1}] 0.3 0.5
wire metal2 $vss_x [expr {$ring_top + 0.1}] $vss_x $passive_top

# Tie the pull-down sources to their rings
foreach {name index side} {MDR 1 right MDB 1 right MDA 0 left MDC 0 left} {
    set x [strip $name $index]
    if {$side eq "right"} {
        rect metal1 [expr {$x - 0.115}] [gate $name bottom] [expr {[ring $name right] - 0.1}] [gate $name top]
    } else {
        rect metal1 [expr {[ring $name left] + 0.1}] [gate $name bottom] [expr {$x + 0.115}] [gate $name top]
    }
}

# Strap the pull-down rings to the pnp mesh
set mesh_x [expr {$q_x0 + 0.7}]
foreach name {MDR MDA} {
    rect metal1 [expr {[ring $name right] - 0.25}] [expr {[ring $name bottom] + 0.4}] \
        $mesh_x [expr {[ring $name top] - 0.4}]
}
rect metal1 [expr {[ring MDB right] - 0.25}] [expr {[ring MDB bottom] + 0.4}] \
    [expr {[ring MDA left] + 0.25}] [expr {[ring MDB top] - 0.4}]

# Take vref from the filter's top plate down to MDR's drain
# The metal3 landing keeps 1.34 um from the top plate (capm.11), and via2
# stays outside it (capm.8).
set pulldown_y [expr {([gate MDR bottom] + [gate MDR top]) / 2.0}]
set stack_x [expr {$mim_left - 1.8}]
via via1 [strip MDR 0] $pulldown_y
wire metal2 $stack_x $pulldown_y [strip MDR 0] $pulldown_y
via via2 $stack_x $pulldown_y
via via3 $stack_x $pulldown_y
rect metal3 [expr {$stack_x - 0.3}] [expr {$pulldown_y - 0.3}] [expr {$stack_x + 0.3}] [expr {$pulldown_y + 0.3}]
wire metal4 [expr {$stack_x - 0.2}] $pulldown_y [expr {$mim_left + 0.9}] $pulldown_y 0.6

# Take nb from the filter's bottom plate down to MDB's drain
set pulldown_y [expr {([gate MDB bottom] + [gate MDB top]) / 2.0}]
set stack_x [expr {$mim_left - 0.6}]
via via1 [strip MDB 0] $pulldown_y
wire metal2 $stack_x $pulldown_y [strip MDB 0] $pulldown_y
via via2 $stack_x $pulldown_y
wire metal3 [expr {$stack_x - 0.2}] $pulldown_y [expr {$mim_left + 0.1}] $pulldown_y 0.6

# Run MDA's drain up to the na join
set pulldown_y [expr {([gate MDA bottom] + [gate MDA top]) / 2.0}]
set pulldown_x [strip MDA 1]
via via1 $pulldown_x $pulldown_y
wire metal2 $pulldown_x $pulldown_y $pulldown_x $join_y
wire metal2 [expr {$pulldown_x - 0.2}] $join_y [expr {$na_x + 0.2}] $join_y

# Join the pull-down gates on pd, bring pd to the bottom edge and up to MDC
set pd_x [expr {([ring MDB right] + [ring MDA left]) / 2.0}]
set pd_y [bar MDA]
set mdb_gate_x [expr {([gate MDB left] + [gate MDB right]) / 2.0}]
set mda_gate_x [expr {([gate MDA left] + [gate MDA right]) / 2.0}]
via via1 $pd_x [bar MDR]
via via1 $mdb_gate_x $pd_y
via via1 $mda_gate_x $pd_y
wire metal2 $mdb_gate_x $pd_y $mda_gate_x $pd_y
if {$pd_x < [gate MDC left] + 0.3} {
    error "the pd line misses MDC's gate bar"
}
via via1 $pd_x [bar MDC]
wire metal2 $pd_x 0 $pd_x [bar MDC]
rect metal2 [expr {$pd_x - 0.75}] 0 [expr {$pd_x + 0.75}] 1.5

# Tie the dummies
tie DMNa left
tie DMNb right
tie DMPCa top
tie DMPCb top
foreach name {DMPa DMPb} {
    rect metal1 [gate $name left] [expr {[ring $name bottom] + 0.1}] \
        [expr {[bar $name] + 0.13}] [expr {[strip $name end] + 0.115}]
}

# Tie MN1C's ring to the pair's at the left end
rect metal1 [expr {[ring DMNa left] + 0.05}] [expr {[ring DMNa top] - 1.0}] \
    [expr {[ring MN1C left] + 0.25}] [expr {[ring MN1C bottom] + 1.0}]

# Connect the pair gates on vng and close MN2's diode on metal1
set vng_y [bar MN1a]
wire metal2 0 $vng_y [strip MN1b end] $vng_y
foreach name {MN1a MN1b} {
    for {set k 0} {$k < $pair_nf} {incr k} {
        set gx [expr {([strip $name $k] + [strip $name [expr {$k + 1}]]) / 2.0}]
        via via1 $gx $vng_y [expr {$pair_l - 0.6}]
    }
}
rect metal1 [expr {[strip MN2 1] - 0.115}] [expr {[gate MN2 top] - 0.5}] \
    [expr {[strip MN2 1] + 0.115}] [expr {[bar MN2] + 0.115}]
rect metal1 [expr {[strip MN2 0] + 0.5}] [expr {[bar MN2] - 0.115}] \
    [expr {[strip MN2 2] - 0.5}] [expr {[bar MN2] + 0.115}]

# Run na, nb and a1 across the pair
set middle [expr {([gate MN2 bottom] + [gate MN2 top]) / 2.0}]
set nb_y [expr {[gate MN2 bottom] + 1.5}]
set na_y [expr {[gate MN2 bottom] + 3.0}]
set vn_y $middle
set a1_y [expr {[gate MN2 top] - 3.0}]
wire metal2 [expr {[strip MN1a 0] - 0.3}] $na_y [expr {[strip MN1b end] + 0.3}] $na_y
foreach name {MN1a MN1b} {
    foreach k {0 2} {
        via via1 [strip $name $k] $na_y 0 0.6
    }
}
wire metal2 [expr {[strip MN2 0] - 0.3}] $nb_y [expr {[strip MN2 end] + 0.3}] $nb_y
foreach k {0 2} {
    via via1 [strip MN2 $k] $nb_y 0 0.6
}
wire metal2 [expr {[strip MN1a 1] - 0.3}] $a1_y [expr {[strip MN1b 1] + 0.3}] $a1_y
foreach name {MN1a MN1b} {
    via via1 [strip $name 1] $a1_y 0 0.6
}

# Connect MN1C: drains on vp, sources on a1, gates on vnc
set mn1c_mid [expr {([gate MN1C bottom] + [gate MN1C top]) / 2.0}]
set drain_y [expr {$mn1c_mid + 1.2}]
set source_y [expr {$mn1c_mid - 1.2}]
wire metal2 [expr {[strip MN1C 1] - 0.3}] $drain_y [expr {[strip MN1C 3] + 0.3}] $drain_y
wire metal2 [expr {[strip MN1C 0] - 0.3}] $source_y [expr {[strip MN1C 4] + 0.3}] $source_y
foreach k {1 3} {
    via via1 [strip MN1C $k] $drain_y 0 0.6
}
foreach k {0 2 4} {
    via via1 [strip MN1C $k] $source_y 0 0.6
}
set vnc_y [bar MN1C]
wire metal2 [expr {[strip MN1C 0] + 0.3}] $vnc_y $right $vnc_y
for {set k 0} {$k < $mn1c_nf} {incr k} {
    set gx [expr {([strip MN1C $k] + [strip MN1C [expr {$k + 1}]]) / 2.0}]
    via via1 $gx $vnc_y [expr {$mn1c_l - 0.6}]
}
set a1_x [strip MN1a 1]
wire metal3 $a1_x $a1_y $a1_x $source_y 0.5
via via2 $a1_x $a1_y
via via2 $a1_x $source_y

# Drop a1 from MN1a's drain strip to MDC's drain
set mdc_y [expr {([gate MDC bottom] + [gate MDC top]) / 2.0}]
set a1_low [expr {[gate MN1a bottom] + 0.5}]
via via1 [strip MDC 1] $mdc_y
via via1 $a1_x $a1_low 0 0.6
wire metal2 $a1_x $mdc_y $a1_x $a1_low

# Connect the capacitor gates on vp and its strips to its rings, and join the rings
foreach name {MCPa MCP} {
    set y [bar $name]
    lappend mcp_vp_y $y
    wire metal2 [strip $name 0] $y [strip $name end] $y
    for {set k 0} {$k < $mcp_nf} {incr k} {
        set gx [expr {([strip $name $k] + [strip $name [expr {$k + 1}]]) / 2.0}]
        via via1 $gx $y [expr {$mcp_l - 0.6}]
    }
    for {set k 0} {$k <= $mcp_nf} {incr k} {
        wire metal1 [strip $name $k] [expr {[ring $name bottom] + 0.1}] [strip $name $k] [expr {[gate $name bottom] + 0.5}] 0.23
    }
}
rect metal1 [expr {[ring MCP left] + 0.5}] [expr {[ring MCPa top] - 0.2}] \
    [expr {[ring MCP right] - 0.5}] [expr {[ring MCP bottom] + 0.2}]

# Connect the mirror gates on vp across the source halves, with each
# column's two gate contacts joined on metal1
set vp_y [expr {([gate MP2 bottom] + [strip MP2 1]) / 2.0}]
wire metal2 0 $vp_y [expr {[bar MPB1b] + 0.3}] $vp_y
dict for {name net} $mirror_drains {
    via via1 [bar $name] $vp_y 0 [expr {$mirror_l - 0.6}]
    rect metal1 [expr {[bar $name] - 0.115}] [expr {[gate $name bottom] + 0.02}] \
        [expr {[bar $name] + 0.115}] [expr {[gate $name top] - 0.02}]
}

# Lay the vdd plate over the capacitor ring and the mirror sources
set plate_y1 [expr {[ring MCP top] - 0.15}]
set plate_y2 [expr {[strip MP2 0] + 0.25}]
rect metal2 0 $plate_y1 $right $plate_y2
for {set k 0} {$k <= $mcp_nf} {incr k} {
    via via1 [strip MCP $k] [ring MCP top]
}
foreach name [concat DMPa [dict keys $mirror_drains] DMPb] {
    via via1 [expr {([gate $name left] + [gate $name right]) / 2.0}] [strip $name 0] \
        [expr {$mirror_w - 0.6}]
}

# Run the vdd rails up both side edges to the cascode dummies
set rail_y [expr {([gate DMPCa bottom] + [gate DMPCa top]) / 2.0}]
foreach {rail_x name} [list 0.5 DMPCa [expr {$right - 0.5}] DMPCb] {
    wire metal3 $rail_x $plate_y1 $rail_x $top 1.0
    via via2 $rail_x [expr {($plate_y1 + $plate_y2) / 2.0}] 0.6 [expr {$plate_y2 - $plate_y1 - 0.2}]
    set dummy_x [expr {($rail_x < $xc) ? [strip $name 0] : [strip $name 1]}]
    wire metal2 $rail_x $rail_y $dummy_x $rail_y
    via via2 $rail_x $rail_y 0.6
    via via1 $dummy_x $rail_y
}

# Run the mirror drains up to their tracks
set index 0
foreach net $tracks {
    set track_y($net) [expr {$track_base + $index * $pitch}]
    set track_x($net) {}
    incr index
}
dict for {name net} $mirror_drains {
    set x [expr {([gate $name left] + [gate $name right]) / 2.0}]
    stub $x [strip $name end] $track_y($net)
    lappend track_x($net) $x
}
dict for {name net} $cascode_sources {
    lappend track_x($net) [strip $name 1]
}
foreach net $tracks {
    set xs [lsort -real $track_x($net)]
    wire metal2 [expr {[lindex $xs 0] - 0.3}] $track_y($net) [expr {[lindex $xs end] + 0.3}] $track_y($net)
}

# Bring the cascode strips down to metal3 and the sources onto their tracks
dict for {name net} $cascode_sources {
    foreach index {0 1} {
        set x [strip $name $index]
        stub $x [gate $name bottom] $via_level
        wire metal2 $x [expr {$strap_y - 0.2}] $x [expr {$via_level + 0.2}]
        via via2 $x $strap_y
    }
    set x [strip $name 1]
    wire metal3 $x $track_y($net) $x $strap_y 0.5
    via via2 $x $track_y($net)
}

# Connect the cascode gates on vpc
set vpc_y [bar MP1C]
wire metal2 [gate MPB1C left] $vpc_y $right $vpc_y
foreach name [dict keys $cascode_sources] {
    via via1 [expr {([gate $name left] + [gate $name right]) / 2.0}] $vpc_y [expr {$cascode_l - 0.6}]
}

# Drop vp from MP1C past the mirror gates and the capacitor to MN1C
set vp_x [strip MP1C 0]
wire metal3 $vp_x $drain_y $vp_x $strap_y 0.5
foreach y [list $vp_y {*}$mcp_vp_y $drain_y] {
    via via2 $vp_x $y
}

# Drop vn from MP2C to MN2's drain, with a branch to the left edge
set vn_x [strip MP2C 0]
set vn_edge_y [expr {([ring MN1C top] + [ring MCPa bottom]) / 2.0}]
wire metal3 $vn_x $vn_y $vn_x $strap_y 0.5
wire metal2 0 $vn_edge_y $vn_x $vn_edge_y
via via2 $vn_x $vn_edge_y
wire metal2 $vn_x $vn_y [strip MN2 1] $vn_y
via via2 $vn_x $vn_y
via via1 [strip MN2 1] $vn_y 0 0.6

# Drop vref from MP3C to the passive block's vref pad
set vref_drain_x [strip MP3C 0]
wire metal3 $vref_drain_x $jog_y $vref_drain_x $strap_y 0.5
wire metal2 [expr {$vref_x - 0.3}] $jog_y [expr {$vref_drain_x + 0.3}] $jog_y
via via2 $vref_drain_x $jog_y
via via2 $vref_x $jog_y
wire metal3 $vref_x $pad_y $vref_x $jog_y 0.6

# Bring iptat1 and iptat2 up to the top edge
foreach name {MPB1C MPB2C} {
    wire metal3 [strip $name 0] $strap_y [strip $name 0] $top 0.5
}

# Join na, nb and vss to the passive block
foreach {x y} [list $na_x $na_y $nb_x $nb_y] {
    wire metal3 $x $pad_y $x $y 0.5
    via via2 $x $y
    via via2 $x $pad_y
}
set vss_y [expr {[gate DMNa bottom] + 1.0}]
via via1 [expr {[ring DMNa left] + 0.3}] $vss_y 0 0.6
wire metal2 $vss_x $pad_y $vss_x [expr {$vss_y + 0.4}] 1.4

# Label every port on metal, in the subcircuit's order
set ports [list \
    vdd    metal3 0.5 [expr {$top - 0.3}] \
    vss    metal2 $vss_x [expr {$passive_top + $channel / 2.0}] \
    vp     metal2 0.3 $vp_y \
    vpc    metal2 [expr {$right - 0.3}] $vpc_y \
    vn     metal2 0.3 $vn_edge_y \
    vng    metal2 0.3 $vng_y \
    vnc    metal2 [expr {$right - 0.3}] $vnc_y \
    vref   metal3 $vref_x [expr {$passive_top + $channel / 2.0}] \
    iptat1 metal3 [strip MPB1C 0] [expr {$top - 0.3}] \
    iptat2 metal3 [strip MPB2C 0] [expr {$top - 0.3}]]
foreach bit {4 3 2 1 0} {
    lappend ports b$bit metal2 [dict get $switch_x $bit] 0.75
}
lappend ports pd metal2 $pd_x 0.75
label_ports $ports
finish_cell pucbandgap_core
quit -noprompt
