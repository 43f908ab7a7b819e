# pucbandgap trim inverters

# Size the inverters
set pmos [list w 1.68 l 0.5 nf 1 topc 0 botc 1]
set nmos [list w 0.84 l 4 nf 1 topc 0 botc 1]
set bits {4 3 2 1 0}

# Set the floor plan (um)
set margin 0.5
set edge 1.0
set channel 1.2
set wire_w 0.3

source [file join [file dirname [info script]] draw.tcl]
begin_cell pucbandgap_trim

# Place one inverter column per bit
set x [inverter_columns $bits $nmos $pmos $margin $edge $channel]
set vss_y [ring MN[lindex $bits 0] bottom]
set vdd_y [ring MP[lindex $bits 0] top]
set width [grid [expr {$x + $margin}]]
set height [grid [expr {$vdd_y + $edge}]]
puts [format "layout: trim %.2f x %.2f um" $width $height]

# Run the vss and vdd rails along the outer ring sides
rect metal1 [expr {$margin - 0.145}] [expr {$vss_y - 0.4}] [expr {$x + 0.145}] [expr {$vss_y + 0.145}]
rect metal1 [expr {$margin - 0.145}] [expr {$vdd_y - 0.145}] [expr {$x + 0.145}] [expr {$vdd_y + 0.4}]

# Run each input up to both gate bars and each output from both drains to the top
foreach bit $bits {
    set in_x [bar MP$bit]
    set out_x [expr {([gate MN$bit left] + [gate MN$bit right]) / 2.0}]
    set n_mid [expr {([gate MN$bit bottom] + [gate MN$bit top]) / 2.0}]
    set p_mid [expr {([gate MP$bit bottom] + [gate MP$bit top]) / 2.0}]
    via via1 $in_x $n_mid 0 [expr {[gate MN$bit top] - [gate MN$bit bottom] - 0.6}]
    via via1 $in_x $p_mid
    wire metal2 $in_x 0 $in_x [expr {$p_mid + 0.18}] $wire_w
    via via1 $out_x [strip MN$bit 1]
    via via1 $out_x [strip MP$bit 0]
    wire metal2 $out_x [expr {[strip MN$bit 1] - 0.18}] $out_x $height $wire_w
    lappend inputs trim$bit metal2 $in_x 0.3
    lappend outputs b$bit metal2 $out_x [expr {$height - 0.3}]
}

# Label every port on metal, in the subcircuit's order
label_ports [concat [list vdd metal1 $margin $vdd_y vss metal1 $margin $vss_y] $inputs $outputs]
finish_cell pucbandgap_trim
quit -noprompt
