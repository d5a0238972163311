proc um_box {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc r {layer x1 y1 x2 y2} {
    um_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc erase_rect {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    erase $layer
}

proc grow {rect d} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

proc clearance {x others} {
    set least inf
    foreach other $others {
        set least [expr {min($least, abs($x - $other))}]
    }
    return $least
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hw {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    r $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vw {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    r $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# via pads are oversized so every enclosure rule holds in both directions

proc mc {x y} {
    square li $x $y 0.33
    square mcon $x $y 0.17
    square m1 $x $y 0.3
}

proc v1 {x y} {
    square m1 $x $y 0.38
    square m2 $x $y 0.38
    square via1 $x $y 0.26
}

proc v2 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.5
    square via2 $x $y 0.28
}

proc v3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

proc v4 {x y} {
    square m4 $x $y 1.18
    square m5 $x $y 1.6
    square via4 $x $y 1.18
}

# m2 up to m5 on one spot
proc stack {x y} {
    v2 $x $y
    v3 $x $y
    v4 $x $y
}

proc riser {x y_from y_to} {
    vw m3 $x $y_from $y_to 0.4
    v3 $x $y_to
}

proc ntap_strip {x1 x2 y} {
    r nsubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    r nsubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x1 + 2.5}] [expr {$y + 0.085}]
    r li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    r mcon [expr {$x1 + 3.0}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    r m1 [expr {$x1 + 2.94}] [expr {$y - 0.145}] [expr {$x2 - 0.44}] [expr {$y + 0.145}]
}

# a long well needs taps along its whole length, because magic checks nwell.4 one chunk at a time
proc ntap_column {x y1 y2} {
    r nsubdiff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    r nsubdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    r li [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
}

proc place_device {device instance x y parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$device $instance {*}$parameters
    select cell $instance
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# box values come in internal units of 0.005 um
proc place_centred {device instance x y parameters} {
    place_device $device $instance 0 0 $parameters
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set half_w [expr {($x2 - $x1) / 400.0}]
    set half_h [expr {($y2 - $y1) / 400.0}]
    move to [format %.3fum [expr {$x - $half_w}]] [format %.3fum [expr {$y - $half_h}]]
    select clear
}

# the kit's fixed pnp is referenced from the PDK library, never copied
proc place_pnp {device instance x y} {
    box values 0 0 0 0
    magic::gencell sky130::$device $instance
    select cell $instance
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
    return $instance
}

proc pin {name layer x y index} {
    um_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc write_views {cell} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    puts "layout: wrote build/layout/$cell.gds"
}
