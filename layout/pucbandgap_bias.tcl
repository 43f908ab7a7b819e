# pucbandgap bias layout

# Size the MOS devices
set mirror_w 5
set mirror_l 20
set cascode_w 6
set cascode_l 10
set diode_w 0.5
set diode_l 10
set sink_w 2
set sink_l 6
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

# Place the mirror row, turned so that L runs up
# Sources face down onto the vdd rail, drains face up to the cascodes.
set unit [list w $mirror_w l $mirror_l nf 1 topc 1 botc 0]
set cursor $margin
set row_y $margin
set turned 1
set anchor bottom
# Ring vias go under every other device, because vias of two neighbours
# meet at the shared corner (mcon.2).
next DMPa pfet_g5v0d10v5 [concat $unit viagr 100]              ;# left dummy
next MPS  pfet_g5v0d10v5 [concat $unit gbc 0]                  ;# vpc branch unit
next MPN  pfet_g5v0d10v5 [concat $unit gbc 0 viagr 100]        ;# vnc branch unit
next DMPb pfet_g5v0d10v5 [concat $unit gbc 0]                  ;# right dummy
set right [expr {[ring DMPb right] + $margin}]

# Place the cascodes on the mirror's top ring bar, centred over their units
# The shared bar keeps the mirror's contacts, so the cascodes leave out
# their bottom ones.
set unit [list w $cascode_w l $cascode_l nf 1 topc 1 botc 0 grc 0]
set cursor 0
set row_y [ring MPS top]
next MPSC pfet_g5v0d10v5 $unit                                 ;# vpc branch cascode
next MPNC pfet_g5v0d10v5 [concat $unit gbc 0]                  ;# vnc branch cascode
centre_row {MPSC MPNC} [ring MPS right]
set cursor [ring MPNC right]
next MPD pfet_g5v0d10v5 [list w $diode_w l $diode_l nf 1 topc 1 botc 0 grc 0 gbc 0 viagl 100] ;# vpc diode

# Place the NMOS mirror with MND above it, rings 50 nm apart (hvntm.2)
set turned 0
set cursor $margin
set row_y [expr {[ring MPSC top] + $well_gap}]
set unit [list w $sink_w l $sink_l nf 1 topc 1 botc 0]
next MNS nfet_g5v0d10v5 [concat $unit viagl 100]               ;# diode, drain on the inner side
next MNM nfet_g5v0d10v5 [concat $unit glc 0 viagr 100] 0.05    ;# vpc sink
set cursor $margin
set row_y [expr {[ring MNS top] + 0.05}]
next MND nfet_g5v0d10v5 [list w $lift_w l $lift_l nf 1 topc 1 botc 0 gbc 0] ;# vnc diode

# Place QN in the top right corner
set qx [expr {[ring DMPb right] - $pnp_size}]
set qy [ring MNS bottom]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 QN nx 1 ny 1
centre QN [expr {$qx + $pnp_size / 2.0}] [expr {$qy + $pnp_size / 2.0}]
set top [expr {$qy + $pnp_size}]
puts [format "layout: bias %.2f x %.2f um" $right $top]

# Cover both PMOS rows with one n-well
rect nwell 0 0 $right [expr {[ring MPSC top] + $margin}]

# Tie the mirror sources and the dummies to the bottom rail
set rail_y [ring MPS bottom]
wire metal1 [ring DMPa left] $rail_y [ring DMPb right] $rail_y 0.3
foreach name {MPS MPN} {
    rect metal1 [gate $name left] [expr {$rail_y + 0.1}] [gate $name right] [expr {[strip $name 0] + 0.115}]
}
foreach name {DMPa DMPb} {
    rect metal1 [gate $name left] [expr {$rail_y + 0.1}] \
        [expr {[bar $name] + 0.13}] [expr {[strip $name end] + 0.115}]
}

# Link each mirror drain to its cascode source across the shared bar
foreach {name cascode} {MPS MPSC MPN MPNC} {
    set x [expr {([gate $name left] + [gate $name right]) / 2.0}]
    rect metal1 [expr {$x - 1.0}] [expr {[strip $name end] - 0.115}] \
        [expr {$x + 1.0}] [expr {[strip $cascode 0] + 0.115}]
}

# Connect the mirror gates on vp
set vp_y [expr {([gate MPS bottom] + [gate MPS top]) / 2.0}]
wire metal2 0 $vp_y [expr {[bar MPN] + 0.3}] $vp_y
foreach name {MPS MPN} {
    via via1 [bar $name] $vp_y 0 [expr {$mirror_l - 0.6}]
    rect metal1 [expr {[bar $name] - 0.115}] [expr {[gate $name bottom] + 0.02}] \
        [expr {[bar $name] + 0.115}] [expr {[gate $name top] - 0.02}]
}

# Connect the cascode gates and the MPD diode on vpc
set vpc_y [expr {([gate MPSC bottom] + [gate MPSC top]) / 2.0}]
wire metal2 0 $vpc_y [expr {[bar MPD] + 0.3}] $vpc_y
foreach name {MPSC MPNC MPD} {
    via via1 [bar $name] $vpc_y 0 [expr {$cascode_l - 0.6}]
    rect metal1 [expr {[bar $name] - 0.115}] [expr {[gate $name bottom] + 0.02}] \
        [expr {[bar $name] + 0.115}] [expr {[gate $name top] - 0.02}]
}
rect metal1 [gate MPD left] [expr {[strip MPD 0] - 0.115}] \
    [expr {[bar MPD] + 0.115}] [expr {[gate MPD bottom] + 0.3}]

# Run vdd from the rail up the right side to the MPD source
set vdd_x [expr {[ring DMPb right] - 1.5}]
set mpd_top [ring MPD top]
rect metal1 [gate MPD left] [expr {[strip MPD 1] - 0.115}] [gate MPD right] $mpd_top
wire metal1 [expr {[ring MPD left] + 0.3}] $mpd_top [expr {$vdd_x + 0.3}] $mpd_top 0.3
wire metal2 $vdd_x $rail_y $vdd_x $mpd_top
via via1 $vdd_x $rail_y
via via1 $vdd_x $mpd_top

# Close the NMOS diodes
diode MNS
diode MND

# Tie the NMOS mirror sources to their outer rings
rect metal1 [expr {[ring MNS left] + 0.1}] [gate MNS bottom] [expr {[strip MNS 0] + 0.115}] [gate MNS top]
rect metal1 [expr {[strip MNM 1] - 0.115}] [gate MNM bottom] [expr {[ring MNM right] - 0.1}] [gate MNM top]

# Run ng from MPSC up to the MNS diode and across to the MNM gate
set ng_x [strip MNS 1]
wire metal1 $ng_x [expr {[strip MPSC 1] - 0.115}] $ng_x [expr {[gate MNS bottom] + 0.3}] 0.3
rect metal1 [expr {[gate MNS right] - 0.5}] [expr {[bar MNS] - 0.115}] \
    [expr {[gate MNM left] + 0.5}] [expr {[bar MNS] + 0.115}]

# Drop vpc from the MNM drain to the cascode gate line
set sink_x [strip MNM 0]
set sink_y [expr {([gate MNM bottom] + [gate MNM top]) / 2.0}]
via via1 $sink_x $sink_y 0 0.6
wire metal2 $sink_x $vpc_y $sink_x $sink_y

# Run vnc from MPNC up past MNM to the MND diode
set vnc_x [expr {[ring MNM right] + 1.7}]
set lift_y [expr {([gate MND bottom] + [gate MND top]) / 2.0}]
wire metal1 $vnc_x [expr {[strip MPNC 1] - 0.115}] $vnc_x [expr {$lift_y + 0.15}] 0.3
wire metal1 [strip MND 1] $lift_y [expr {$vnc_x + 0.15}] $lift_y 0.3

# Run d1 from the MND source to the QN emitter
set emitter_x [expr {$qx + $pnp_size / 2.0}]
via via1 [strip MND 0] $lift_y
via via1 $emitter_x $lift_y
wire metal2 [strip MND 0] $lift_y $emitter_x $lift_y

# Tie the QN base and collector ring to the MNM ring on vss
set band_x [expr {$qx + 6.0}]
rect metal1 [expr {$qx + 5.4}] [expr {$qy + 0.13}] [expr {$qx + 6.57}] [expr {$qy + 6.57}]
foreach cx {5.49 6.23} {
    rect viali [expr {$qx + $cx}] [expr {$qy + 1.6}] [expr {$qx + $cx + 0.17}] [expr {$qy + 5.1}]
}
via via1 $band_x $sink_y
via via1 [ring MNM right] $sink_y
wire metal2 [ring MNM right] $sink_y $band_x $sink_y

# Label every port on metal, in the subcircuit's order
label_ports [list \
    vdd metal1 [expr {[ring DMPa left] + 1.0}] $rail_y \
    vss metal1 [ring MNS left] $sink_y \
    vp  metal2 0.3 $vp_y \
    vpc metal2 0.3 $vpc_y \
    vnc metal1 $vnc_x [expr {([ring MPNC top] + [ring MNS bottom]) / 2.0}]]
finish_cell pucbandgap_bias
quit -noprompt
