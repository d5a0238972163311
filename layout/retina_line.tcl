source build/layout/line_params.tcl
source build/layout/retina_pixel_frame.tcl
source layout/draw.tcl

set pitch $pixel_pitch
set sd_stripe 0.29
set ve_strap_w 3.0
set width [expr {$line_pixels * $pitch}]
set middle [expr {$width / 2.0}]

proc pixel_x {index} {
    global pitch
    return [expr {$index * $pitch}]
}

source build/layout/body_bias_frame.tcl
gds read build/layout/retina_pixel.gds
gds read build/layout/retina_pixel_end.gds
gds read build/layout/body_bias.gds
load retina_line

# pixels, the last without its link, and the replica of the body-bias cell beside them
for {set index 0} {$index <= $line_pixels} {incr index} {
    # the last pixel's lowest shape lies above its origin, so every cell is placed by its origin
    set x [format %.3fum [pixel_x $index]]
    set name [expr {$index == $line_pixels - 1 ? "retina_pixel_end" : "retina_pixel"}]
    select cell [getcell $name child 0 0 parent $x 0um]
    if {$index < $line_pixels} { identify xpixel$index } else { identify xreplica }
    select clear
}

# link of each pixel to the base of the next
set y_ps $pixel_rail(PS)
for {set index 0} {$index < $line_pixels - 1} {incr index} {
    hw m4 $y_ps [expr {[pixel_x [expr {$index + 1}]] - $pixel_next_gap - 0.1}] [expr {[pixel_x [expr {$index + 1}]] + 0.1}] 0.8
}

# the replica's dummy link has both ends on its own base
set x [pixel_x $line_pixels]
hw m4 $y_ps [expr {$x + $pixel_ps_end - 0.1}] [expr {$x + $pixel_ps_next_start + 0.1}] 0.8

# gate and body rails across the last pixel, which has no link
foreach name {VG VBI} {
    hw m4 $pixel_rail($name) [pixel_x [expr {$line_pixels - 1}]] [pixel_x $line_pixels] 0.8
}

# emitter rail strap on m5, fed from the switch at the middle
set y_ve $pixel_rail(VE)
hw m5 $y_ve 0 $width $ve_strap_w
for {set index 0} {$index < $line_pixels} {incr index} {
    v4 [expr {[pixel_x $index] + $pitch / 2.0}] $y_ve
}

# power-down switch below the middle of the line
set switch_x [expr {$middle + 6.0}]
set switch_y -20.0
set switch_pitch [expr {$switch_l + $sd_stripe}]
place_centred $switch_device xpower $switch_x $switch_y \
    [list w $switch_w l $switch_l nf $switch_fingers guard 1 full_metal 1]
set stripes {}
for {set i 0} {$i <= $switch_fingers} {incr i} {
    lappend stripes [expr {$switch_x + ($i - $switch_fingers / 2.0) * $switch_pitch}]
}
set diff_top [expr {$switch_y + $switch_w / 2.0}]
set diff_bottom [expr {$switch_y - $switch_w / 2.0}]
set source_y [expr {$diff_top - 1.0}]
set drain_y [expr {$diff_top - 2.0}]
for {set i 0} {$i <= $switch_fingers} {incr i} {
    set x [lindex $stripes $i]
    if {$i % 2 == 0} { v1 $x $source_y } else { v1 $x $drain_y }
}
set x_vdd [expr {$middle - 4.0}]
set x_ve $middle
hw m2 $source_y $x_vdd [lindex $stripes end] 0.38
hw m2 $drain_y $x_ve [lindex $stripes [expr {$switch_fingers % 2 == 1 ? $switch_fingers : $switch_fingers - 1}]] 0.38

# switch gates joined under the diffusion
set gate_y [expr {$diff_bottom - 0.16}]
r m1 [expr {[lindex $stripes 0] + 0.145}] $gate_y [expr {[lindex $stripes end] - 0.145}] [expr {$gate_y - 0.23}]
set x_switch_gate [expr {[lindex $stripes 0] + $switch_pitch / 2.0}]
set switch_gate_y [expr {$gate_y - 0.19}]
r m1 [expr {$x_switch_gate - 0.19}] $gate_y [expr {$x_switch_gate + 0.19}] [expr {$gate_y - 0.38}]
v1 $x_switch_gate $switch_gate_y

# switch well tie
set switch_half [expr {$switch_fingers * $switch_pitch / 2.0 + 1.0}]
set x_switch_tap [expr {$switch_x - $switch_half + 0.325}]
mc $x_switch_tap $source_y
v1 $x_switch_tap $source_y

# supply and rail risers on m5
stack $x_vdd $source_y
vw m5 $x_vdd $source_y $pixel_rail(VDD33) 1.6
v4 $x_vdd $pixel_rail(VDD33)
stack $x_ve $drain_y
vw m5 $x_ve $drain_y $y_ve 1.6

# row gate, nor and inverter
set gate_p_y -8.0
set gate_n_y -18.0
set column(row) [expr {$middle - 32.0}]
set column(pd) [expr {$column(row) + 4.4}]
set column(out) [expr {$column(pd) + 4.4}]
foreach name {row pd out} {
    place_centred $gate_pfet xgate_p_$name $column($name) $gate_p_y [list w $gate_w l $gate_l nf 1 guard 1 full_metal 1]
    place_centred $gate_nfet xgate_n_$name $column($name) $gate_n_y [list w $gate_w l $gate_l nf 1 guard 1 full_metal 1]
}
r nwell [expr {$column(row) - 1.54}] [expr {$gate_p_y - 2.485}] [expr {$column(out) + 1.54}] [expr {$gate_p_y + 2.485}]

proc left {name} { global column; return [expr {$column($name) - 0.395}] }
proc right {name} { global column; return [expr {$column($name) + 0.395}] }
proc guard_left {name} { global column; return [expr {$column($name) - 1.07}] }
proc guard_right {name} { global column; return [expr {$column($name) + 1.07}] }

# supply terminals to their own guard rings
foreach {name side y} [list row left $gate_p_y out right $gate_p_y row left $gate_n_y pd right $gate_n_y out left $gate_n_y] {
    set x_stripe [$side $name]
    set x_guard [guard_$side $name]
    mc $x_guard $y
    hw m1 $y $x_stripe $x_guard 0.3
}

# guard rings to the rails
set vdd_bar_y [expr {$gate_p_y - 1.965}]
set vss_bar_y [expr {$gate_n_y + 1.965}]
foreach name {row pd out} {
    mc $column($name) $vdd_bar_y
    v1 $column($name) $vdd_bar_y
    mc $column($name) $vss_bar_y
    v1 $column($name) $vss_bar_y
}
hw m2 $vdd_bar_y $column(row) $x_vdd 0.38
vw m2 $x_vdd $source_y $vdd_bar_y 0.38
set x_vss_riser [expr {$middle - 12.0}]
hw m2 $vss_bar_y $column(row) $x_vss_riser 0.38
v2 $x_vss_riser $vss_bar_y
riser $x_vss_riser $vss_bar_y $pixel_rail(VSS)

# nor middle node and output
set high_p [expr {$gate_p_y + 0.5}]
set low_p [expr {$gate_p_y - 0.5}]
set high_n [expr {$gate_n_y + 0.5}]
set low_n [expr {$gate_n_y - 0.5}]
v1 [right row] $low_p
v1 [left pd] $low_p
hw m2 $low_p [right row] [left pd] 0.38
v1 [right pd] $high_p
hw m2 $high_p [right pd] $column(out) 0.38
v2 $column(out) $high_p
v1 [right row] $high_n
v1 [left pd] $high_n
hw m2 $high_n [right row] $column(out) 0.38
v2 $column(out) $high_n

# gate inputs, top contact of the pfet and bottom contact of the nfet
set gate_top [expr {$gate_p_y + $gate_w / 2.0 + 0.40}]
set gate_bottom [expr {$gate_n_y - $gate_w / 2.0 - 0.40}]
foreach name {row pd out} {
    set x $column($name)
    r m1 [expr {$x - 0.19}] [expr {$gate_top - 0.19}] [expr {$x + 0.19}] [expr {$gate_top + 0.19}]
    v1 $x $gate_top
    v2 $x $gate_top
    r m1 [expr {$x - 0.19}] [expr {$gate_bottom - 0.19}] [expr {$x + 0.19}] [expr {$gate_bottom + 0.19}]
    v1 $x $gate_bottom
    v2 $x $gate_bottom
    vw m3 $x $gate_top $gate_bottom 0.4
}

# row gate output up to the row rail of every pixel, and along it to the generator
set x_row_gate [expr {$middle - 14.0}]
v1 [left out] $low_p
hw m2 $low_p [left out] $x_row_gate 0.38
v1 [right out] $low_n
hw m2 $low_n [right out] $x_row_gate 0.38
v2 $x_row_gate $low_p
v2 $x_row_gate $low_n
vw m3 $x_row_gate $low_n $pixel_rail(ROW_B) 0.4
v3 $x_row_gate $pixel_rail(ROW_B)

# inputs from the bottom edge
set bottom_y -36.0
set pd_bus_y [expr {$bottom_y + 1.0}]
vw m3 $column(pd) $gate_bottom $pd_bus_y 0.4
v2 $column(pd) $pd_bus_y
hw m2 $pd_bus_y $column(pd) $x_switch_gate 0.38
vw m2 $x_switch_gate $switch_gate_y $pd_bus_y 0.38
vw m3 $column(row) $gate_bottom $bottom_y 0.4

source layout/line_bias.tcl

# ports
proc port_at {name layer x y size index} {
    square $layer $x $y $size
    pin $name $layer $x $y $index
}

# the supply and the sense point of the emitter rail sit at the switch
set index 1
port_at VDD33 m5 $x_vdd [expr {$source_y + 3.0}] 1.6 $index
incr index
foreach {name rail} {VSS VSS VG VG} {
    port_at $name m4 0.6 $pixel_rail($rail) 0.6 $index
    incr index
}
port_at IREF m4 [expr {[pixel_x $line_pixels] + 1.0}] $y_ps 0.6 $index
incr index
port_at PD m2 [expr {$column(pd) + 2.0}] $pd_bus_y 0.3 $index
incr index
port_at ROW_B m3 $column(row) [expr {$bottom_y + 0.3}] 0.4 $index
incr index
port_at VE_SENSE m5 $x_ve [expr {$drain_y + 3.0}] 1.6 $index
incr index
foreach {name rail} {ISO ISO SMO SMO} {
    port_at $name m4 0.6 $pixel_rail($rail) 0.6 $index
    incr index
}
foreach {prefix x_name} {SEL_B pixel_x_sel DSEL_B pixel_x_dsel} {
    for {set k 0} {$k < $line_pixels} {incr k} {
        port_at $prefix$k m3 [expr {[pixel_x $k] + [set $x_name]}] [expr {$pixel_cell_top - 0.3}] 0.4 $index
        incr index
    }
}
for {set k 0} {$k < $line_pixels} {incr k} {
    port_at PI$k m2 [expr {[pixel_x $k] + $pixel_x_pi}] $pixel_y_pi 0.3 $index
    incr index
}
for {set k 0} {$k < $line_pixels} {incr k} {
    port_at PS$k m4 [expr {[pixel_x $k] + 1.0}] $y_ps 0.6 $index
    incr index
}

# inner nets that a bench probes
set x_probe [expr {[pixel_x $line_pixels] + $pitch + 1.0}]
foreach {name rail} {VBI VBI DISCHARGE PD} {
    um_box [expr {$x_probe - 0.1}] [expr {$pixel_rail($rail) - 0.1}] [expr {$x_probe + 0.1}] [expr {$pixel_rail($rail) + 0.1}]
    label $name c m4
}

select top cell
puts "layout: retina_line is [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}] x [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}] um"
write_views retina_line
