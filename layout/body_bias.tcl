source layout/draw.tcl

proc place_mos {device instance x y w l sense body_tied} {
    place_centred $device $instance $x $y [list w $w l $l nf 1 guard 1 full_metal 1]
    # a body on its own source is strapped in metal1 from the guard's left bar
    if {$body_tied} {
        set x_guard [expr {$x - $l / 2.0 - 0.815}]
        set x_source [expr {$x - $l / 2.0 - 0.145}]
        mc $x_guard $y
        hw m1 $y $x_guard $x_source 0.3
    }
}

proc place_resistor {device instance x y l} {
    place_centred $device $instance $x $y [list l $l]
}

# a terminal's via stack and its metal3 riser to a metal4 track
proc riser {kind x y y_track} {
    if {$kind eq "body"} {
        mc $x $y
    }
    v1 $x $y
    v2 $x $y
    vw m3 $x $y $y_track 0.4
    v3 $x $y_track
}

proc strap {x1 x2 y} {
    hw m1 $y $x1 $x2 0.3
}

proc track {x1 x2 y} {
    hw m4 $y $x1 $x2 0.5
}

proc link {x args} {
    foreach y $args {
        v3 $x $y
    }
    vw m3 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] 0.4
}

# the top plate is the capacitor's metal4; its bottom plate is reached by the
# metal4 strip at its right edge. each net comes down its column on metal3
# below the rows and across on metal4
proc place_mim {device instance x y w l x_top x_bottom y_top_track y_bottom_track} {
    place_centred $device $instance $x $y [list w $w l $l]
    set y_top [expr {$y + $l / 2.0 - 2.0}]
    set y_low [expr {$y - $l / 2.0 - 3.0}]
    vw m3 $x_top $y_top_track $y_top 0.4
    v3 $x_top $y_top
    hw m4 $y_top $x_top [expr {$x - $w / 2.0}] 0.5
    set x_strip [expr {$x + $w / 2.0 + 0.6}]
    vw m3 $x_bottom $y_bottom_track $y_low 0.4
    v3 $x_bottom $y_low
    hw m4 $y_low $x_bottom [expr {$x_strip + 0.25}] 0.5
    vw m4 $x_strip $y_low [expr {$y - $l / 2.0 + 2.0}] 0.5
}

# a wide column takes one via3 across its width, which magic cuts into several
proc column_via {x y width} {
    if {$width <= 0.5} {
        v3 $x $y
        return
    }
    set h [expr {$width / 2.0}]
    r m3 [expr {$x - $h}] [expr {$y - 0.25}] [expr {$x + $h}] [expr {$y + 0.25}]
    r m4 [expr {$x - $h}] [expr {$y - 0.25}] [expr {$x + $h}] [expr {$y + 0.25}]
    r via3 [expr {$x - $h + 0.09}] [expr {$y - 0.16}] [expr {$x + $h - 0.09}] [expr {$y + 0.16}]
}

proc port_column {x width y_top args} {
    foreach y $args {
        column_via $x $y $width
    }
    vw m3 $x [tcl::mathfunc::min {*}$args] $y_top $width
}

proc port_pin {name x y width index} {
    global bias_pin bias_ports
    pin $name m3 $x [expr {$y - 0.1}] $index
    set bias_pin($name) [list $x $y $width]
    lappend bias_ports $name
}

load body_bias -force
select top cell
source build/layout/body_bias_plan.tcl

select top cell
set bias_bbox [lmap value [box values] {format %.3f [expr {$value / 200.0}]}]
lassign $bias_bbox x1 y1 x2 y2
puts "layout: body_bias is [format %.3f [expr {$x2 - $x1}]] x [format %.3f [expr {$y2 - $y1}]] um"

# pin places and outline for the line, in um of the cell's own coordinates
set frame [open build/layout/body_bias_frame.tcl w]
puts $frame "# written by layout/body_bias.tcl for layout/retina_line.tcl"
foreach name $bias_ports {
    puts $frame "set bias_pin($name) {$bias_pin($name)}"
}
puts $frame "set bias_bbox {$bias_bbox}"
close $frame

write_views body_bias
quit -noprompt
