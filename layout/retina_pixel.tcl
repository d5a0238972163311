source build/layout/pixel_params.tcl
source layout/draw.tcl

# layout/retina_pixel_end.tcl sets end to draw the last pixel of the line, which has no link
if {![info exists end]} { set end 0 }
set cell [expr {$end ? "retina_pixel_end" : "retina_pixel"}]

set pitch 39.5
set center [expr {$pitch / 2.0}]

# drawing constants, mirrored in donor_lattice/sizing/geometry.py
set sd_stripe 0.29
set guard_side 1.0
set guard_ends 2.58
set hole_margin 0.9
set dnw_margin 1.1
set nwell_margin 0.5
set finger_grid 0.01
set rail_gap 2.0
set rail_step 1.5
set switch_gap 4.0
set array_gap 5.0
set pnp_pitch 6.44
set pnp_size 6.7
set columns 5
set least_finger_w 2.5
set riser_space 0.8
# the link's end stops short of the right edge, and the line draws the metal
# that joins it to the base of the next pixel
set next_gap 0.4

load $cell -force
select top cell

# link in its isolated p-well

# magic centres the device on its origin, so the finger width is rounded to
# 0.01 um to keep both diffusion edges on the 0.005 um grid
set finger_w [expr {round($link_w / $link_fingers / $finger_grid) * $finger_grid}]
set finger_pitch [expr {$link_l + $sd_stripe}]
set pwell_half_w [expr {$link_fingers * $finger_pitch / 2.0 + $guard_side}]
set pwell_h [expr {$finger_w + $guard_ends}]

# shorter fingers bring the drain vias onto the lower gate contacts, and a
# column with one phototransistor has no row for its base bar
if {$finger_w < $least_finger_w} {
    error "layout: link fingers of $finger_w um are shorter than $least_finger_w um"
}
if {$pnp_count < 2 * $columns} {
    error "layout: $pnp_count phototransistors a side leave a column of the array with one row, at least [expr {2 * $columns}] are needed"
}

set ring [expr {$hole_margin + $dnw_margin + $nwell_margin}]

set link_y [expr {$ring}]
if {!$end} {
    place_device $link_device xlink [expr {$center - $pwell_half_w}] $link_y \
        [list w $finger_w l $link_l nf $link_fingers guard 1 full_metal 1]
}
set link_cy [expr {$link_y + $pwell_h / 2.0}]
set diff_top [expr {$link_cy + $finger_w / 2.0}]

set hole [list [expr {$center - $pwell_half_w - $hole_margin}] [expr {$link_y - $hole_margin}] \
    [expr {$center + $pwell_half_w + $hole_margin}] [expr {$link_y + $pwell_h + $hole_margin}]]
lassign [grow $hole $dnw_margin] dnw_x1 dnw_y1 dnw_x2 dnw_y2
lassign [grow $hole [expr {$dnw_margin + $nwell_margin}]] nw_x1 nw_y1 nw_x2 nw_y2
set link_top [expr {$nw_y2}]
set tap_y [expr {[lindex $hole 3] + ($dnw_margin + $nwell_margin) / 2.0}]
if {!$end} {
    r nwell $nw_x1 $nw_y1 $nw_x2 $nw_y2
    erase_rect nwell {*}$hole
    r pwell {*}$hole
    r dnwell $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2

    # ring tap to VDD33
    ntap_strip [expr {$center - 3.0}] [expr {$center + 3.0}] $tap_y
    set side_offset [expr {$hole_margin + ($dnw_margin + $nwell_margin) / 2.0}]
    foreach x [list [expr {[lindex $hole 0] - $side_offset + $hole_margin}] [expr {[lindex $hole 2] + $side_offset - $hole_margin}]] {
        ntap_column $x [expr {[lindex $hole 1] + 1.0}] [expr {[lindex $hole 3] - 1.0}]
    }
}

set stripes {}
for {set i 0} {$i <= $link_fingers} {incr i} {
    lappend stripes [expr {$center + ($i - $link_fingers / 2.0) * $finger_pitch}]
}

# gates joined above the diffusion
set gate_y1 [expr {$diff_top + 0.16}]
set source_y [expr {$diff_top - 1.0}]
set drain_y [expr {$diff_top - 2.0}]
if {!$end} {
    r m1 [expr {[lindex $stripes 0] + 0.145}] $gate_y1 [expr {[lindex $stripes end] - 0.145}] [expr {$gate_y1 + 0.23}]

    # sources and drains on two m2 bars
    for {set i 0} {$i <= $link_fingers} {incr i} {
        set x [lindex $stripes $i]
        if {$i % 2 == 0} { v1 $x $source_y } else { v1 $x $drain_y }
    }
    set even_last [lindex $stripes [expr {2 * ($link_fingers / 2)}]]
    set odd_last [lindex $stripes [expr {$link_fingers % 2 == 1 ? $link_fingers : $link_fingers - 1}]]
    hw m2 $source_y [lindex $stripes 0] $even_last 0.38
    hw m2 $drain_y [lindex $stripes 1] $odd_last 0.38
}

# rails across the pitch
set rail_names {VBI VG PS VSS VDD33 PD ROW_B VE SMO ISO}
set rail_base [expr {$link_top + $rail_gap}]
set index 0
foreach name $rail_names {
    set rail($name) [expr {$rail_base + $rail_step * $index}]
    incr index
}
set rail(PS_NEXT) $rail(PS)

# the break in PS falls between the link's outer source and drain, which move with the finger count
set x_source [lindex $stripes 0]
set x_drain [lindex $stripes end]
if {$link_fingers % 2 == 0} { set x_drain [lindex $stripes end-1] }
set ps_end [expr {max(10.0, $x_source + 0.25)}]
set ps_next_start [expr {min(29.0, $x_drain - 0.25)}]
# the last pixel leaves the gate and body rails to the line
foreach name $rail_names {
    if {$name eq "PS"} {
        hw m4 $rail(PS) 0 $ps_end 0.8
        if {!$end} { hw m4 $rail(PS) $ps_next_start [expr {$pitch - $next_gap}] 0.8 }
    } elseif {!$end || $name ni {VG VBI}} {
        hw m4 $rail($name) 0 $pitch 0.8
    }
}

# link to rails
if {!$end} {
    v2 $x_source $source_y
    riser $x_source $source_y $rail(PS)
    v2 $x_drain $drain_y
    riser $x_drain $drain_y $rail(PS_NEXT)
}

# a link shorter than 1.31 um puts its first gate too close to the source
# riser, so the gate riser takes the first gate that clears both outer risers
set x_gate {}
for {set i 0} {$i < $link_fingers} {incr i} {
    set x [expr {[lindex $stripes $i] + $finger_pitch / 2.0}]
    if {[clearance $x [list $x_source $x_drain]] > $riser_space - 1e-4} {
        set x_gate $x
        break
    }
}
if {$x_gate eq {}} {
    error "layout: no gate of the $link_fingers-finger link clears the source and drain risers by $riser_space um"
}
set gate_via_y [expr {$gate_y1 + 0.19}]
set guard_x [expr {$center - $pwell_half_w + 0.325}]
# short fingers put the body contact at the foot of the guard ring
set body_y [expr {max($diff_top - 5.0, $link_y + 1.0)}]
set x_body [expr {$guard_x - 1.0}]
if {!$end} {
    r m1 [expr {$x_gate - 0.19}] $gate_y1 [expr {$x_gate + 0.19}] [expr {$gate_y1 + 0.38}]
    v1 $x_gate $gate_via_y
    v2 $x_gate $gate_via_y
    riser $x_gate $gate_via_y $rail(VG)

    mc $guard_x $body_y
    v1 $guard_x $body_y
    hw m2 $body_y $guard_x $x_body 0.38
    v2 $x_body $body_y
    riser $x_body $body_y $rail(VBI)
}

# the tap riser moves along the strip when a link riser comes closer than 0.8 um
set link_risers [list $x_source $x_drain $x_gate $x_body]
set x_tap [expr {$center + 2.0}]
if {[clearance $x_tap $link_risers] < $riser_space} {
    set best 0.0
    for {set step 0} {$step <= 42} {incr step} {
        set x [expr {$center + 0.2 + 0.05 * $step}]
        if {[clearance $x $link_risers] > $best} {
            set best [clearance $x $link_risers]
            set x_tap $x
        }
    }
}
if {!$end} {
    v1 $x_tap $tap_y
    v2 $x_tap $tap_y
    riser $x_tap $tap_y $rail(VDD33)
}

# switch row
set switch_y [expr {$rail([lindex $rail_names end]) + $switch_gap}]
set switch_names {di si ri rs ss ds}
set index 0
foreach name $switch_names {
    set xs($name) [expr {$center - 11.0 + 4.4 * $index}]
    place_device $switch_device x$name [expr {$xs($name) - 1.54}] [expr {$switch_y - 2.485}] \
        [list w $switch_w l $switch_l nf 1 guard 1 full_metal 1]
    incr index
}
r nwell [expr {$xs(di) - 1.54}] [expr {$switch_y - 2.485}] [expr {$xs(ds) + 1.54}] [expr {$switch_y + 2.485}]

set low [expr {$switch_y - 0.5}]
set high [expr {$switch_y + 0.5}]
set gate_pad [expr {$switch_y + 1.40}]

# column lines
foreach {name side} {di 1 si 1 ri -1} {
    v1 [expr {$xs($name) + 0.395 * $side}] $high
}
hw m2 $high [expr {$xs(di) + 0.395}] [expr {$xs(ri) - 0.395}] 0.38
foreach {name side} {rs 1 ss -1 ds -1} {
    v1 [expr {$xs($name) + 0.395 * $side}] $high
}
hw m2 $high [expr {$xs(rs) + 0.395}] [expr {$xs(ds) - 0.395}] 0.38

# supply and bus ends
foreach {name side net} {di -1 VE si -1 ISO ss 1 SMO ds 1 VE} {
    set x [expr {$xs($name) + 0.395 * $side}]
    v1 $x $low
    v2 $x $low
    riser $x $low $rail($net)
}

# emitters up to the array
set emitter_x(EI) [expr {$xs(ri) + 1.0}]
set emitter_x(ES) [expr {$xs(rs) - 1.0}]
v1 [expr {$xs(ri) + 0.395}] $low
hw m2 $low [expr {$xs(ri) + 0.395}] $emitter_x(EI) 0.38
v2 $emitter_x(EI) $low
v1 [expr {$xs(rs) - 0.395}] $low
hw m2 $low $emitter_x(ES) [expr {$xs(rs) - 0.395}] 0.38
v2 $emitter_x(ES) $low

# gates
set bar(ROW_B) [expr {$switch_y + 2.2}]
set bar(SEL_B) [expr {$switch_y + 3.0}]
set bar(DSEL_B) [expr {$switch_y + 3.8}]
foreach {name net} {di DSEL_B si SEL_B ri ROW_B rs ROW_B ss SEL_B ds DSEL_B} {
    set x $xs($name)
    r m1 [expr {$x - 0.19}] [expr {$switch_y + 1.21}] [expr {$x + 0.19}] [expr {$switch_y + 1.59}]
    v1 $x $gate_pad
    v2 $x $gate_pad
    vw m3 $x $gate_pad $bar($net) 0.4
    v2 $x $bar($net)
}
hw m2 $bar(ROW_B) $xs(ri) $xs(rs) 0.4
hw m2 $bar(SEL_B) $xs(si) $xs(ss) 0.4
hw m2 $bar(DSEL_B) $xs(di) $xs(ds) 0.4
set x_row [expr {($xs(ri) + $xs(rs)) / 2.0}]
v2 $x_row $bar(ROW_B)
riser $x_row $bar(ROW_B) $rail(ROW_B)

# switch well tie
set x_well_tap [expr {$xs(di) - 1.065}]
mc $x_well_tap $switch_y
v1 $x_well_tap $switch_y
set x_vdd [expr {$xs(di) - 2.2}]
hw m2 $switch_y $x_vdd $x_well_tap 0.38
v2 $x_vdd $switch_y
riser $x_vdd $switch_y $rail(VDD33)

# smoothing-base discharge
set x_dis 3.5
place_device $discharge_device xdis [expr {$x_dis - 2.14}] [expr {$switch_y - 1.5}] \
    [list w $discharge_w l $discharge_l nf 1 guard 1 full_metal 1]
set x_dis_drain [expr {$x_dis - 1.145}]
set x_dis_source [expr {$x_dis + 1.145}]
set x_ps 1.0
v1 $x_dis_drain $switch_y
hw m2 $switch_y $x_ps $x_dis_drain 0.38
v1 $x_dis_source $switch_y
mc [expr {$x_dis + 1.815}] $switch_y
hw m1 $switch_y $x_dis_source [expr {$x_dis + 1.815}] 0.3
v2 $x_dis_source $switch_y
riser $x_dis_source $switch_y $rail(VSS)
set dis_gate_y [expr {$switch_y - 0.56}]
v1 $x_dis $dis_gate_y
v2 $x_dis $dis_gate_y
riser $x_dis $dis_gate_y $rail(PD)

# phototransistor array
set rows [expr {2 * int(ceil($pnp_count / double($columns)))}]
set array_x [expr {($pitch - (($columns - 1) * $pnp_pitch + $pnp_size)) / 2.0}]
set array_y [expr {$switch_y + $array_gap}]
set placed 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set slot [expr {($row % ($rows / 2)) * $columns + $column}]
        if {$slot >= $pnp_count} continue
        place_pnp $pnp_cell xq[incr placed] [expr {$array_x + $column * $pnp_pitch}] [expr {$array_y + $row * $pnp_pitch}]
    }
}

set half_rows [expr {$rows / 2}]
foreach {half emitter_net base_net} {0 ES PS 1 EI PI} {
    set first [expr {$half * $half_rows}]
    set last [expr {$first + $half_rows - 1}]
    set bottom [expr {$array_y + $first * $pnp_pitch}]
    set top [expr {$array_y + $last * $pnp_pitch}]
    set rows_used [expr {int(ceil($pnp_count / double($columns)))}]
    for {set column 0} {$column < $columns} {incr column} {
        set ox [expr {$array_x + $column * $pnp_pitch}]
        set column_rows [expr {$column < $pnp_count - ($rows_used - 1) * $columns ? $rows_used : $rows_used - 1}]
        if {$column_rows < 1} continue
        set column_top [expr {$bottom + ($column_rows - 1) * $pnp_pitch}]
        r m1 [expr {$ox + 2.0}] [expr {$bottom + 1.825}] [expr {$ox + 4.7}] [expr {$column_top + 4.875}]
        r m1 [expr {$ox + 0.975}] [expr {$bottom + 1.0}] [expr {$ox + 1.275}] [expr {$column_top + 5.7}]
        for {set row 0} {$row < $column_rows} {incr row} {
            set oy [expr {$bottom + $row * $pnp_pitch}]
            foreach dy {1.915 2.815 3.715 4.615} { mc [expr {$ox + 1.125}] [expr {$oy + $dy}] }
        }
        set emitter_bar($emitter_net) [expr {$bottom + 3.35}]
        set base_bar($base_net) [expr {$bottom + $pnp_pitch + 3.35}]
        v1 [expr {$ox + 3.35}] $emitter_bar($emitter_net)
        v1 [expr {$ox + 1.125}] $base_bar($base_net)
    }
    set right_column [expr {$array_x + ($columns - 1) * $pnp_pitch}]
    hw m2 $emitter_bar($emitter_net) [expr {$array_x + 3.35}] [expr {$right_column + 3.35}] 0.38
}
hw m2 $base_bar(PS) $x_ps [expr {$array_x + ($columns - 1) * $pnp_pitch + 1.125}] 0.38
hw m2 $base_bar(PI) [expr {$array_x + 1.125}] [expr {$array_x + ($columns - 1) * $pnp_pitch + 1.125}] 0.38

foreach net {EI ES} {
    v2 $emitter_x($net) $emitter_bar($net)
    vw m3 $emitter_x($net) $low $emitter_bar($net) 0.4
}
v2 $x_ps $base_bar(PS)
riser $x_ps $base_bar(PS) $rail(PS)
v2 $x_ps $switch_y


# collector straps: the rings of neighbouring columns merge into a band of
# plain local interconnect 0.335 um wide, which takes a contact at every row,
# and an m1 strip in each band runs down to a bus under the array that rises
# to VSS beside the switch row
set strap_bus_y [expr {$array_y - 0.8}]
set strap_first [expr {$array_x + 6.5725}]
set strap_last [expr {$array_x + ($columns - 2) * $pnp_pitch + 6.5725}]
set x_strap_riser [expr {$pitch - 2.0}]
for {set column 0} {$column < $columns - 1} {incr column} {
    set x [expr {$array_x + $column * $pnp_pitch + 6.5725}]
    vw m1 $x [expr {$strap_bus_y - 0.15}] [expr {$array_y + ($rows - 1) * $pnp_pitch + 3.5}] 0.3
    for {set row 0} {$row < $rows} {incr row} {
        set slot [expr {($row % ($rows / 2)) * $columns + $column + 1}]
        if {$slot >= $pnp_count} continue
        square mcon $x [expr {$array_y + $row * $pnp_pitch + 3.35}] 0.17
    }
}
hw m1 $strap_bus_y $strap_first $x_strap_riser 0.3
v1 $x_strap_riser $strap_bus_y
v2 $x_strap_riser $strap_bus_y
riser $x_strap_riser $strap_bus_y $rail(VSS)

set cell_top [expr {$array_y + ($rows - 1) * $pnp_pitch + $pnp_size}]
vw m3 $xs(si) $bar(SEL_B) $cell_top 0.4
vw m3 $xs(di) $bar(DSEL_B) $cell_top 0.4

# ports
set order {VDD33 VE VSS VG VBI PD ROW_B SEL_B DSEL_B ISO SMO PI PS PS_NEXT}
if {$end} { set order {VDD33 VE VSS PD ROW_B SEL_B DSEL_B ISO SMO PI PS} }
set where(SEL_B) [list m3 $xs(si) [expr {$cell_top - 0.3}]]
set where(DSEL_B) [list m3 $xs(di) [expr {$cell_top - 0.3}]]
set where(PI) [list m2 [expr {$array_x + 1.125}] $base_bar(PI)]
set where(PS) [list m4 0.3 $rail(PS)]
set where(PS_NEXT) [list m4 [expr {$pitch - $next_gap - 0.3}] $rail(PS_NEXT)]
foreach name {VDD33 VE VSS VG VBI PD ROW_B ISO SMO} {
    set where($name) [list m4 0.3 $rail($name)]
}
set index 1
foreach name $order {
    lassign $where($name) layer x y
    pin $name $layer $x $y $index
    incr index
}

if {$end} {
    write_views $cell
    return
}

# the frame that the line generator reads: rails, port places and the
# stretch of the smoothing-base rail that the link leaves open
set frame [open build/layout/retina_pixel_frame.tcl w]
puts $frame "# written by layout/retina_pixel.tcl for layout/retina_line.tcl"
foreach name [array names rail] {
    puts $frame "set pixel_rail($name) $rail($name)"
}
foreach {key value} [list pitch $pitch next_gap $next_gap ps_end $ps_end ps_next_start $ps_next_start \
        x_sel $xs(si) x_dsel $xs(di) cell_top $cell_top x_pi [expr {$array_x + 1.125}] y_pi $base_bar(PI) \
        x_vss_riser $x_strap_riser] {
    puts $frame "set pixel_$key $value"
}
select top cell
puts $frame "set pixel_bbox {[box values]}"
close $frame

write_views retina_pixel
