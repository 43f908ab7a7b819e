# Layout drawing procedures

# Record the kit's contact offset from a MOS gate edge (um)
set contact_offset 0.145

# Round to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a straight wire between two points on one axis
proc wire {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Draw a via with the kit's procedure, centred on (x, y)
proc via {kind x y {width 0} {height 0}} {
    # Snap the centre first: edges rounded apart can leave the box under the
    # kit's minimum, and its procedure then draws nothing.
    set x [grid $x]
    set y [grid $y]
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $kind]
    set width [expr {max($width, $size)}]
    set height [expr {max($height, $size)}]
    box values [grid [expr {$x - $width / 2.0}]] [grid [expr {$y - $height / 2.0}]] \
        [grid [expr {$x + $width / 2.0}]] [grid [expr {$y + $height / 2.0}]]

    # The kit's via procedures read the box in internal units
    units internal
    sky130::${kind}_draw
    units microns
}

# Centre a generated instance on (x, y)
proc centre {name x y} {
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]]um [grid [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
}

# Place a kit MOS with its ring's lower left (or upper left) corner at (x, y),
# turned a quarter clockwise if asked
proc place {name device params x y {turned 0} {anchor bottom}} {
    global geom
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    if {$turned} {
        clockwise 90
    }
    lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    lassign [select bbox] bx1 by1
    if {$anchor eq "top"} {
        set y [expr {$y - ($ay2 - $ay1)}]
    }
    move to [grid [expr {$x - $ax1 + $bx1}]]um [grid [expr {$y - $ay1 + $by1}]]um
    select clear
    set geom($name) [dict create nf [dict get $params nf] turned $turned]
    measure $name
}

# Place a kit MOS drawn without a guard ring, its diffusion's lower left corner at (x, y)
# The device is generated far from the drawing first, so that measuring it
# picks up no neighbour.
proc place_bare {name device params x y} {
    global geom contact_offset
    box values -500 -500 -500 -500
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    box values {*}[instance list abutment $name]
    select area mvpmos,mvnmos
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    select area pc
    set contacts [select bbox]
    select clear

    set dx [expr {$x - ($gx1 - 2 * $contact_offset)}]
    set dy [expr {$y - $gy1}]
    select cell $name
    lassign [select bbox] bx1 by1
    move to [grid [expr {$bx1 + $dx}]]um [grid [expr {$by1 + $dy}]]um
    select clear

    set nf [dict get $params nf]
    set step [expr {($gx2 - $gx1 + 2 * $contact_offset) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$gx1 + $dx - $contact_offset + $k * $step}]
    }
    set bar {}
    if {[llength $contacts] == 4} {
        set bar [expr {([lindex $contacts 1] + [lindex $contacts 3]) / 2.0 + $dy}]
    }
    set geom($name) [dict create nf $nf turned 0 strips $strips bar $bar \
        gate [list [expr {$gx1 + $dx}] [expr {$gy1 + $dy}] [expr {$gx2 + $dx}] [expr {$gy2 + $dy}]]]
}

# Draw a tap ring whose bars are centred on the box from (x1, y1) to (x2, y2)
# The contacts stop short of the corners, as in the kit's guard rings.
proc tap_ring {tap x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        rect $tap [expr {$x1 - 0.145}] [expr {$y - 0.145}] [expr {$x2 + 0.145}] [expr {$y + 0.145}]
        rect locali [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
        rect ${tap}cont [expr {$x1 + 0.395}] [expr {$y - 0.085}] [expr {$x2 - 0.395}] [expr {$y + 0.085}]
    }
    foreach x [list $x1 $x2] {
        rect $tap [expr {$x - 0.145}] [expr {$y1 - 0.145}] [expr {$x + 0.145}] [expr {$y2 + 0.145}]
        rect locali [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
        rect ${tap}cont [expr {$x - 0.085}] [expr {$y1 + 0.395}] [expr {$x + 0.085}] [expr {$y2 - 0.395}]
    }
}

# Place inverter columns from x on, NMOS below and PMOS above, and tie their sources
# The devices are turned so that the gate bars sit on the left and line up. The PMOS
# rings abut, so every PMOS after the first leaves out the contacts of its shared
# left side (gbc before turning). The NMOS rings keep the PMOS pitch and stand apart
# with full contacts. Returns the right edge of the last PMOS ring.
proc inverter_columns {suffixes nmos pmos x edge channel} {
    foreach suffix $suffixes {
        set shared {}
        if {$suffix ne [lindex $suffixes 0]} {
            set shared {gbc 0}
        }
        place MN$suffix nfet_g5v0d10v5 [concat $nmos viagr 100] $x $edge 1
        set row_y [expr {[ring MN$suffix top] + $channel}]
        place MP$suffix pfet_g5v0d10v5 [concat $pmos viagl 90 $shared] $x $row_y 1
        set x [ring MP$suffix right]
    }

    # Tie the sources to the rings on local interconnect
    foreach suffix $suffixes {
        rect locali [gate MN$suffix left] [ring MN$suffix bottom] [gate MN$suffix right] [strip MN$suffix 0]
        rect locali [gate MP$suffix left] [strip MP$suffix 1] [gate MP$suffix right] [ring MP$suffix top]
    }
    return $x
}

# Record the ring, gate, contact strips and gate bar of a placed device
proc measure {name} {
    global geom contact_offset
    set ring [instance list abutment $name]
    box values {*}$ring
    select area mvpmos,mvnmos
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    set nf [dict get $geom($name) nf]
    set strips {}
    if {[dict get $geom($name) turned]} {
        set step [expr {($gy2 - $gy1 + 2 * $contact_offset) / $nf}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$gy1 - $contact_offset + $k * $step}]
        }
        set bar [expr {($px1 + $px2) / 2.0}]
    } else {
        set step [expr {($gx2 - $gx1 + 2 * $contact_offset) / $nf}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$gx1 - $contact_offset + $k * $step}]
        }
        set bar [expr {($py1 + $py2) / 2.0}]
    }
    dict set geom($name) ring $ring
    dict set geom($name) gate [list $gx1 $gy1 $gx2 $gy2]
    dict set geom($name) strips $strips
    dict set geom($name) bar $bar
}

# Slide a placed row sideways until it is centred on x
proc centre_row {names x} {
    set shift [grid [expr {$x - ([ring [lindex $names 0] left] + [ring [lindex $names end] right]) / 2.0}]]
    foreach name $names {
        select cell $name
        if {$shift >= 0} {
            move e ${shift}um
        } else {
            move w [expr {-$shift}]um
        }
        select clear
    }

    # Measure once every device has moved, because a neighbour that has not
    # moved yet overlaps the ring box
    foreach name $names {
        measure $name
    }
}

# Read a recorded edge, contact strip or gate bar
proc ring {name side} {
    global geom
    return [lindex [dict get $geom($name) ring] [dict get {left 0 bottom 1 right 2 top 3} $side]]
}

proc gate {name side} {
    global geom
    return [lindex [dict get $geom($name) gate] [dict get {left 0 bottom 1 right 2 top 3} $side]]
}

proc strip {name index} {
    global geom
    return [lindex [dict get $geom($name) strips] $index]
}

proc bar {name} {
    global geom
    return [dict get $geom($name) bar]
}

# Place the next device of a row on the cursor, its ring on its neighbour's
proc next {name device params {gap 0}} {
    global cursor row_y turned anchor
    place $name $device $params [expr {$cursor + $gap}] $row_y $turned $anchor
    set cursor [ring $name right]
}

# Join every terminal of an upright dummy with one metal1 plate, out to its ring vias
proc tie {name side} {
    set x1 [expr {[strip $name 0] - 0.115}]
    set x2 [expr {[strip $name end] + 0.115}]
    set y1 [gate $name bottom]
    set y2 [expr {[bar $name] + 0.115}]
    switch $side {
        left  {set x1 [expr {[ring $name left] + 0.1}]}
        right {set x2 [expr {[ring $name right] - 0.1}]}
        top   {set y2 [expr {[ring $name top] + 0.115}]}
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# Extend a strip on metal1 and drop a via1 at its end
proc stub {x from to} {
    set overlap [expr {$to > $from ? -0.1 : 0.1}]
    set end [expr {$to > $from ? 0.13 : -0.13}]
    wire metal1 $x [expr {$from + $overlap}] $x [expr {$to + $end}] 0.23
    via via1 $x $to
}


# Close a diode from a device's inner strip to its gate bar
proc diode {name} {
    set x [strip $name 1]
    rect metal1 [expr {$x - 0.115}] [expr {[gate $name top] - 0.3}] \
        [expr {$x + 0.115}] [expr {[bar $name] + 0.115}]
    rect metal1 [expr {[gate $name right] - 0.5}] [expr {[bar $name] - 0.115}] \
        [expr {$x + 0.115}] [expr {[bar $name] + 0.115}]
}

# Mesh vss over the rings of an nx by ny pnp array whose lower left corner is (x0, y0)
# The offsets follow the drawing of the kit's pnp_05v5_W3p40L3p40.
proc pnp_mesh {x0 y0 pitch size {nx 3} {ny 3}} {
    set width [expr {($nx - 1) * $pitch + $size}]
    set height [expr {($ny - 1) * $pitch + $size}]
    for {set k 0} {$k <= $nx} {incr k} {
        set a [expr {max(0.13, $pitch * $k - 1.045)}]
        set b [expr {min($width - 0.13, $pitch * $k + 1.305)}]
        rect metal1 [expr {$x0 + $a}] [expr {$y0 + 0.13}] [expr {$x0 + $b}] [expr {$y0 + $height - 0.13}]
    }
    for {set k 0} {$k <= $ny} {incr k} {
        set a [expr {max(0.13, $pitch * $k - 1.045)}]
        set b [expr {min($height - 0.13, $pitch * $k + 1.305)}]
        rect metal1 [expr {$x0 + 0.13}] [expr {$y0 + $a}] [expr {$x0 + $width - 0.13}] [expr {$y0 + $b}]
    }
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set tx [expr {$x0 + $pitch * $i}]
            set ty [expr {$y0 + $pitch * $j}]
            foreach cx {0.3 1.04 5.49} {
                rect viali [expr {$tx + $cx}] [expr {$ty + 1.6}] [expr {$tx + $cx + 0.17}] [expr {$ty + 5.1}]
            }
        }
    }
}

# Open an empty cell in a folder of its own under build/layout
# Each block keeps its own folder, because load would read an old .mag and the
# kit's generated subcells of two blocks could share a name.
proc begin_cell {name} {
    puts "layout: drawing $name"
    file mkdir build/layout/$name
    cd build/layout/$name
    file delete {*}[glob -nocomplain *.mag *.gds]
    load $name
    units microns
}

# Label every port on metal, in the subcircuit's order (net layer x y ...)
proc label_ports {ports} {
    set index 1
    foreach {net layer x y} $ports {
        box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
        label $net c $layer
        port make $index
        incr index
    }
}

# Write the GDS beside the block's folder, then count Magic's full-rule errors
# The GDS is written first, because drc(full) switches the output style, which
# leaves out the RPM implant and turns the resistors generic.
proc finish_cell {name} {
    select top cell
    writeall force
    cif ostyle gdsii
    gds write ../$name.gds
    puts "layout: wrote build/layout/$name.gds"

    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "layout: magic drc errors $errors"
    if {$errors > 0} {
        foreach {rule areas} [drc listall why] {
            puts "layout: drc $rule ([llength $areas]) at [lindex $areas 0]"
        }
    }
    cd ../../..
}
