# pucbandgap enable buffer

# Size the inverters as the trim block does
set pmos [list w 1.68 l 0.5 nf 1 topc 0 botc 1]
set nmos [list w 0.84 l 4 nf 1 topc 0 botc 1]
set stages {1 2}

# Set the floor plan (um)
set margin 0.5
set edge 1.0
set channel 1.2
set wire_w 0.3

source [file join [file dirname [info script]] draw.tcl]
begin_cell pucbandgap_enable

# Place the two inverter columns
set x [inverter_columns $stages $nmos $pmos $margin $edge $channel]
set vss_y [ring MN1 bottom]
set vdd_y [ring MP1 top]
set width [grid [expr {$x + $margin}]]
set height [grid [expr {$vdd_y + $edge}]]
puts [format "layout: enable %.2f x %.2f um" $width $height]

# Run the vss and vdd rails along the outer ring sides
rect metal1 [expr {$margin - 0.145}] [expr {$vss_y - 0.4}] [expr {$x + 0.145}] [expr {$vss_y + 0.145}]
rect metal1 [expr {$margin - 0.145}] [expr {$vdd_y - 0.145}] [expr {$x + 0.145}] [expr {$vdd_y + 0.4}]

# Run each input up to both gate bars and each output from both drains to the top
# en comes in from the bottom edge, and pd also turns across the channel into the
# second inverter's input.
foreach k $stages {
    set in_x($k) [bar MP$k]
    set out_x($k) [expr {([gate MN$k left] + [gate MN$k right]) / 2.0}]
    set n_mid [expr {([gate MN$k bottom] + [gate MN$k top]) / 2.0}]
    set p_mid [expr {([gate MP$k bottom] + [gate MP$k top]) / 2.0}]
    via via1 $in_x($k) $n_mid 0 [expr {[gate MN$k top] - [gate MN$k bottom] - 0.6}]
    via via1 $in_x($k) $p_mid
    via via1 $out_x($k) [strip MN$k 1]
    via via1 $out_x($k) [strip MP$k 0]
    wire metal2 $out_x($k) [expr {[strip MN$k 1] - 0.18}] $out_x($k) $height $wire_w
    if {$k == 1} {
        wire metal2 $in_x(1) 0 $in_x(1) [expr {$p_mid + 0.18}] $wire_w
    } else {
        wire metal2 $in_x(2) [expr {$n_mid - 0.18}] $in_x(2) [expr {$p_mid + 0.18}] $wire_w
    }
}
set jog_y [expr {([ring MN1 top] + [ring MP1 bottom]) / 2.0}]
wire metal2 [expr {$out_x(1) - $wire_w / 2.0}] $jog_y [expr {$in_x(2) + $wire_w / 2.0}] $jog_y $wire_w

# Label every port on metal, in the subcircuit's order
label_ports [list vdd metal1 $margin $vdd_y vss metal1 $margin $vss_y \
    en metal2 $in_x(1) 0.3 \
    pd metal2 $out_x(1) [expr {$height - 0.3}] \
    pdb metal2 $out_x(2) [expr {$height - 0.3}]]
foreach {net x y} [list en $in_x(1) 0 pd $out_x(1) $height pdb $out_x(2) $height] {
    puts [format "layout: port %s metal2 at (%.3f, %.3f)" $net $x $y]
}
finish_cell pucbandgap_enable
quit -noprompt
