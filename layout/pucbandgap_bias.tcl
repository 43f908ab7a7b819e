# pucbandgap bias layout

# Size the MOS devices
set mirror_w 4
set mirror_l 20
set cascode_w 1.5
set cascode_l 10
set diode_w 0.5
set diode_l 9.5
set sink_w 1
set sink_l 12
set lift_w 0.5
set lift_l 12

# Set the spacing (um)
# The n-well overlaps a PMOS ring box by 0.475 um, so that margin puts the
# well on the cell edge. The gap to the NMOS rings keeps their p-taps 0.76 um
# from the n-taps (diff/tap.20).
set margin 0.475
set well_gap 1.1
set pnp_size 6.7

source [file join [file dirname [info script]] draw.tcl]
begin_cell pucbandgap_bias

# Join the lower (0) or upper (end) strips of two turned neighbours
proc join_strips {left right index} {
    set y [strip $left $index]
    rect metal1 [gate $left left] [expr {$y - 0.115}] [gate $right right] [expr {$y + 0.115}]
}

# Close a turned diode from its upper strip to its gate bar
proc close_diode {name} {
    set x [bar $name]
    set y [strip $name end]
    rect metal1 [gate $name left] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    rect metal1 [expr {$x - 0.115}] [expr {[gate $name top] - 2.0}] [expr {$x + 0.115}] [expr {$y + 0.115}]
}

# Tie the lower or upper strip of a turned device to its own ring
proc tie_strip {name side} {
    if {$side eq "bottom"} {
        rect metal1 [gate $name left] [expr {[ring $name bottom] + 0.1}] \
            [gate $name right] [expr {[strip $name 0] + 0.115}]
    } else {
        rect metal1 [gate $name left] [expr {[strip $name end] - 0.115}] \
            [gate $name right] [expr {[ring $name top] - 0.1}]
    }
}

# Place the mirror row, turned so that L runs up
# Each copy is three units in series. The middle unit conducts from top to
# bottom, so that every link between units is a short strap at one end of the
# row. Gate vias cover 80 % of each bar, which keeps the bar's metal1 clear of
# the straps.
set unit [list w $mirror_w l $mirror_l nf 1 topc 1 botc 0 viagate 80]
set cursor $margin
set row_y $margin
set turned 1
set anchor bottom
# Ring vias go under every other device, because vias of two neighbours
# meet at the shared corner (mcon.2).
next DMPa pfet_g5v0d10v5 [concat $unit viagr 100]              ;# left dummy
next MPS1 pfet_g5v0d10v5 [concat $unit gbc 0]                  ;# vpc copy, vdd end
next MPS2 pfet_g5v0d10v5 [concat $unit gbc 0 viagr 100]
next MPS3 pfet_g5v0d10v5 [concat $unit gbc 0]                  ;# vpc copy, cascode end
next MPN3 pfet_g5v0d10v5 [concat $unit gbc 0 viagr 100]        ;# vnc copy, cascode end
next MPN2 pfet_g5v0d10v5 [concat $unit gbc 0]
next MPN1 pfet_g5v0d10v5 [concat $unit gbc 0 viagr 100]        ;# vnc copy, vdd end
next DMPb pfet_g5v0d10v5 [concat $unit gbc 0]                  ;# right dummy
set right [expr {[ring DMPb right] + $margin}]

# Place the cascodes on the mirror's top ring bar over MPS3 and MPN3
# The shared bar keeps the mirror's contacts, so the cascodes leave out
# their bottom ones.
set unit [list w $cascode_w l $cascode_l nf 1 topc 1 botc 0 grc 0]
set cursor 0
set row_y [ring MPS3 top]
next MPSC pfet_g5v0d10v5 $unit                                 ;# vpc branch cascode
next MPNC pfet_g5v0d10v5 [concat $unit gbc 0]                  ;# vnc branch cascode
centre_row {MPSC MPNC} [ring MPS3 right]

# Place the vpc diode stack beside them, vpc end first
set cursor [ring MPNC right]
set unit [list w $diode_w l $diode_l nf 1 topc 1 botc 0 grc 0 gbc 0 viagate 80]
next MPD4 pfet_g5v0d10v5 $unit
next MPD3 pfet_g5v0d10v5 $unit
next MPD2 pfet_g5v0d10v5 $unit
next MPD1 pfet_g5v0d10v5 [concat $unit viagl 100]              ;# vdd end

# Place the NMOS row left of the cascodes, rings 50 nm apart (hvntm.2)
set cursor 0
set row_y [expr {[ring MPS3 top] + $well_gap}]
set unit [list nf 1 topc 1 botc 0 viagate 80]
next MND4 nfet_g5v0d10v5 [concat $unit w $lift_w l $lift_l viagl 100]       ;# d1 end
set unit [concat $unit gbc 0]
next MND3 nfet_g5v0d10v5 [concat $unit w $lift_w l $lift_l] 0.05
next MND2 nfet_g5v0d10v5 [concat $unit w $lift_w l $lift_l viagl 100] 0.05
next MND1 nfet_g5v0d10v5 [concat $unit w $lift_w l $lift_l] 0.05            ;# vnc end
next MNM nfet_g5v0d10v5 [concat $unit w $sink_w l $sink_l viagl 100] 0.05   ;# vpc sink
next MNS nfet_g5v0d10v5 [concat $unit w $sink_w l $sink_l viagr 100] 0.05   ;# mirror input
set width [expr {[ring MNS right] - [ring MND4 left]}]
centre_row {MND4 MND3 MND2 MND1 MNM MNS} [expr {[ring MPSC left] - $well_gap - $width / 2.0}]
set top [ring MNS top]

# Place QN in the top right corner
set qx [expr {[ring DMPb right] - $pnp_size}]
set qy [expr {$top - $pnp_size}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 QN nx 1 ny 1
centre QN [expr {$qx + $pnp_size / 2.0}] [expr {$qy + $pnp_size / 2.0}]
puts [format "layout: bias %.2f x %.2f um" $right $top]

# Cover the mirror row, the cascodes and the vpc diode with n-well
rect nwell 0 0 $right [expr {[ring MPS3 top] + $margin}]
rect nwell [expr {[ring MPSC left] - $margin}] 0 [expr {[ring MPD1 right] + $margin}] \
    [expr {[ring MPSC top] + $margin}]

# Tie the copy sources and the dummies to the bottom rail
set rail_y [ring MPS1 bottom]
wire metal1 [ring DMPa left] $rail_y [ring DMPb right] $rail_y 0.3
tie_strip MPS1 bottom
tie_strip MPN1 bottom
foreach name {DMPa DMPb} {
    rect metal1 [gate $name left] [expr {$rail_y + 0.1}] \
        [expr {[bar $name] + 0.13}] [expr {[strip $name end] + 0.115}]
}

# Chain each copy's units
join_strips MPS1 MPS2 end
join_strips MPS2 MPS3 0
join_strips MPN3 MPN2 0
join_strips MPN2 MPN1 end

# Link each copy's drain to its cascode source across the shared bar
foreach {name cascode} {MPS3 MPSC MPN3 MPNC} {
    rect metal1 [gate $cascode left] [expr {[strip $name end] - 0.115}] \
        [gate $cascode right] [expr {[strip $cascode 0] + 0.115}]
}

# Connect the mirror gates on vp
set vp_y [expr {([gate MPS1 bottom] + [gate MPS1 top]) / 2.0}]
wire metal2 0 $vp_y [expr {[bar MPN1] + 0.3}] $vp_y
foreach name {MPS1 MPS2 MPS3 MPN3 MPN2 MPN1} {
    via via1 [bar $name] $vp_y 0 [expr {$mirror_l / 2.0}]
}

# Chain the vpc diode and close it at MPD4
join_strips MPD4 MPD3 0
join_strips MPD3 MPD2 end
join_strips MPD2 MPD1 0
close_diode MPD4
tie_strip MPD1 top

# Connect the cascode gates and the diode stack on vpc
set vpc_y [expr {([gate MPSC bottom] + [gate MPSC top]) / 2.0}]
wire metal2 0 $vpc_y [expr {[bar MPD1] + 0.3}] $vpc_y
foreach name {MPSC MPNC} {
    via via1 [bar $name] $vpc_y 0 [expr {$cascode_l - 0.6}]
}
foreach name {MPD4 MPD3 MPD2 MPD1} {
    via via1 [bar $name] $vpc_y 0 2.0
}

# Run vdd from the rail up the right edge and over to the MPD1 ring
# The riser climbs the right edge because vp spans the mirror row, and it turns
# below QN so that it passes the end of the vpc line.
set riser_x [expr {[ring DMPb right] - 0.5}]
set turn_y [expr {$qy - 0.7}]
set ring_x [expr {[ring MPD1 right] + 0.5}]
set ring_y [ring MPD1 top]
set via_x [expr {[ring MPD1 right] - 0.35}]
via via1 $riser_x $rail_y
wire metal2 $riser_x $rail_y $riser_x [expr {$turn_y + 0.2}]
wire metal2 [expr {$ring_x - 0.2}] $turn_y [expr {$riser_x + 0.2}] $turn_y
wire metal2 $ring_x $turn_y $ring_x [expr {$ring_y + 0.2}]
wire metal2 [expr {$via_x - 0.2}] $ring_y [expr {$ring_x + 0.2}] $ring_y
via via1 $via_x $ring_y

# Close the mirror input and tie the NMOS sources to their rings
close_diode MNS
tie_strip MNS bottom
tie_strip MNM top

# Run ng from the MPSC drain to the MNS gate, then across to the MNM gate
set ng_y [strip MPSC end]
rect metal1 [expr {[bar MNS] - 0.115}] [expr {$ng_y - 0.115}] [gate MPSC right] [expr {$ng_y + 0.115}]
set gate_y [expr {([gate MNS bottom] + [gate MNS top]) / 2.0 + 1.0}]
rect metal1 [expr {[bar MNM] - 0.115}] [expr {$gate_y - 0.115}] [expr {[bar MNS] + 0.115}] [expr {$gate_y + 0.115}]

# Drop the MNM drain onto the vpc line
set sink_x [expr {([gate MNM left] + [gate MNM right]) / 2.0}]
wire metal1 $sink_x [expr {[strip MNM 0] - 0.115}] $sink_x $vpc_y 0.3
via via1 $sink_x $vpc_y

# Chain the vnc diode and close it at MND1
join_strips MND2 MND1 0
join_strips MND3 MND2 end
join_strips MND4 MND3 0
close_diode MND1

# Run vnc from the MPNC drain across every MND gate
set vnc_y [strip MPNC end]
set vnc_x [expr {([gate MPNC left] + [gate MPNC right]) / 2.0}]
wire metal2 [expr {[bar MND4] - 0.3}] $vnc_y $vnc_x $vnc_y
via via1 $vnc_x $vnc_y
foreach name {MND4 MND3 MND2 MND1} {
    via via1 [bar $name] $vnc_y
}

# Run d1 from the MND4 source over the top to the QN emitter
set d1_x [expr {([gate MND4 left] + [gate MND4 right]) / 2.0}]
set d1_y [strip MND4 end]
set emitter_x [expr {$qx + $pnp_size / 2.0}]
set emitter_y [expr {$qy + $pnp_size / 2.0}]
via via1 $d1_x $d1_y
wire metal2 $d1_x $d1_y [expr {$emitter_x + 0.2}] $d1_y
wire metal2 $emitter_x $emitter_y $emitter_x [expr {$d1_y + 0.2}]
via via1 $emitter_x $emitter_y

# Tie the QN base and collector ring to the NMOS rings on vss
rect metal1 [expr {$qx + 5.4}] [expr {$qy + 0.13}] [expr {$qx + 6.57}] [expr {$qy + 6.57}]
foreach cx {5.49 6.23} {
    rect viali [expr {$qx + $cx}] [expr {$qy + 1.6}] [expr {$qx + $cx + 0.17}] [expr {$qy + 5.1}]
}
wire metal1 [ring MND4 left] $top [expr {$qx + 6.57}] $top 0.3

# Label every port on metal, in the subcircuit's order
label_ports [list \
    vdd metal1 [expr {[ring DMPa left] + 1.0}] $rail_y \
    vss metal1 [expr {[ring MND4 left] + 0.5}] $top \
    vp  metal2 0.3 $vp_y \
    vpc metal2 0.3 $vpc_y \
    vnc metal2 [bar MND4] $vnc_y]
finish_cell pucbandgap_bias
quit -noprompt
