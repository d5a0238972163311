# body-bias cell below the line, its pins on its top edge

set bias_top -44.0
set bias_left 0.0
lassign $bias_bbox bias_x1 bias_y1 bias_x2 bias_y2
set bias_dx [expr {$bias_left - $bias_x1}]
set bias_dy [expr {$bias_top - $bias_y2}]
select cell [getcell body_bias child 0 0 parent [format %.3fum $bias_dx] [format %.3fum $bias_dy]]
identify xbias
select clear

proc pin_x {net} {
    global bias_pin bias_dx
    return [expr {[lindex $bias_pin($net) 0] + $bias_dx}]
}

proc pin_w {net} {
    global bias_pin
    return [lindex $bias_pin($net) 2]
}

# a column may be wider than one via
proc v3_row {x y width} {
    set count [expr {max(1, int(($width - 0.2) / 0.6))}]
    for {set i 0} {$i < $count} {incr i} {
        v3 [expr {$x + ($i - ($count - 1) / 2.0) * 0.6}] $y
    }
}

# each column rises from its pin, overlapping the cell's own column by half a micron
proc column {net y_to} {
    global bias_top
    set x [pin_x $net]
    set width [pin_w $net]
    vw m3 $x [expr {$bias_top - 0.5}] $y_to $width
    v3_row $x $y_to $width
    return $x
}

# the line's rails run on past the replica to their columns
set rail_end [expr {[pixel_x $line_pixels] + $pitch - $pixel_next_gap}]
foreach {net rail} {VBI VBI VSS VSS VDD33 VDD33 DISCHARGE PD ROW_GATE ROW_B IREF PS} {
    set y $pixel_rail($rail)
    set x [column $net $y]
    hw m4 $y [expr {$rail_end - 1.0}] [expr {$x + [pin_w $net] / 2.0}] 0.8
}

# isolated bases: up from each pixel's base bar, along a track of their own above the
# line, and down past the replica to the cell
set track_y0 [expr {$pixel_cell_top + 3.0}]
set track_pitch 1.0
for {set k 0} {$k < $line_pixels} {incr k} {
    set x [expr {[pixel_x $k] + $pixel_x_pi}]
    set y [expr {$track_y0 + $k * $track_pitch}]
    v2 $x $pixel_y_pi
    vw m3 $x $pixel_y_pi $y 0.4
    v3 $x $y
    set x_down [column PI$k $y]
    hw m4 $y $x $x_down 0.4
}

# replica column and isolated base: SEL_B and PI to VDD33, DSEL_B to VSS
set replica_x [pixel_x $line_pixels]
set tie_vdd [expr {$replica_x + $pitch + 2.5}]
set tie_vss [expr {$replica_x + $pitch + 4.0}]
set y_sel [expr {$pixel_cell_top - 0.3}]
set y_dsel [expr {$pixel_cell_top + 1.2}]
set x_pi [expr {$replica_x + $pixel_x_pi}]
v2 $x_pi $pixel_y_pi
v3 $x_pi $pixel_y_pi
hw m4 $pixel_y_pi $x_pi $tie_vdd 0.6
set x_sel [expr {$replica_x + $pixel_x_sel}]
v3 $x_sel $y_sel
hw m4 $y_sel $x_sel $tie_vdd 0.6
vw m4 $tie_vdd $pixel_y_pi $y_sel 0.6
v3 $tie_vdd $pixel_y_pi
vw m3 $tie_vdd $pixel_rail(VDD33) $pixel_y_pi 0.4
v3 $tie_vdd $pixel_rail(VDD33)
set x_dsel [expr {$replica_x + $pixel_x_dsel}]
v3 $x_dsel $y_sel
vw m4 $x_dsel $y_sel $y_dsel 0.6
hw m4 $y_dsel $x_dsel $tie_vss 0.6
v3 $tie_vss $y_dsel
vw m3 $tie_vss $pixel_rail(VSS) $y_dsel 0.4
v3 $tie_vss $pixel_rail(VSS)
