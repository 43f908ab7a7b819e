# Schematic writer procedures

set lines {}
set serial 0

proc emit {text} { lappend ::lines $text }

proc label {x y net} {
    incr ::serial
    emit "C {devices/lab_pin.sym} $x $y 0 0 {name=l$::serial sig_type=std_logic lab=$net}"
}

proc note {x y text} {
    emit "T {$text} $x $y 0 0 0.2 0.2 {}"
}

# place a 5 V MOS with a label on each terminal
proc mos {type name x y d g s b w l reason} {
    emit "C {sky130_fd_pr/${type}fet_g5v0d10v5.sym} $x $y 0 0 {name=$name W=$w L=$l nf=1 mult=1 model=${type}fet_g5v0d10v5 spiceprefix=X}"
    if {$type eq "n"} {
        label [expr {$x + 20}] [expr {$y - 30}] $d
        label [expr {$x + 20}] [expr {$y + 30}] $s
    } else {
        label [expr {$x + 20}] [expr {$y - 30}] $s
        label [expr {$x + 20}] [expr {$y + 30}] $d
    }
    label [expr {$x - 20}] $y $g
    label [expr {$x + 20}] $y $b
    note [expr {$x + 60}] [expr {$y - 20}] $reason
}

# place one res_high_po unit (w = 0.69 um, l = 35 um, about 17 kOhm)
proc unit {name x y p m} {
    emit "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=0.69 L=35 model=res_high_po spiceprefix=X mult=1}"
    label $x [expr {$y - 30}] $p
    label $x [expr {$y + 30}] $m
    label [expr {$x - 20}] $y vss
}

# place one pnp_05v5_W3p40L3p40 unit, collector on the substrate
proc pnp {name x y e b} {
    emit "C {sky130_fd_pr/pnp_05v5.sym} $x $y 0 0 {name=$name model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}"
    label [expr {$x + 20}] [expr {$y - 30}] $e
    label [expr {$x - 20}] $y $b
    label [expr {$x + 20}] [expr {$y + 30}] vss
}

# place one MIM unit, top plate first
proc mim {name x y top bottom w l} {
    emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
}

# start a schematic with its title and its ports in subcircuit order
proc header {title ports} {
    emit "v {xschem version=3.4.7 file_version=1.2}"
    foreach key {G K V S E} {
        emit "$key {}"
    }
    emit "T {$title} 0 -200 0 0 0.5 0.5 {}"
    set x 0
    foreach port $ports {
        incr ::serial
        emit "C {devices/iopin.sym} $x -100 0 0 {name=pin$::serial lab=$port}"
        incr x 80
    }
}

# write the collected lines to a file
proc write_schematic {out} {
    set file [open $out w]
    puts $file [join $::lines \n]
    close $file
    puts "wrote $out"
}
