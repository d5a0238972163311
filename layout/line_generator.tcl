# body-bias generator, right of the replica

set bias_right [expr {($line_pixels + 1) * $pitch}]
set bias_x0 [expr {$bias_right + 12.0}]
set bias_gap 2.5
set kit_cell(pfet) $gate_pfet
set kit_cell(nfet) $gate_nfet

# m4 tracks in the rail band, the pixel rails continued first
set band(VBI) $pixel_rail(VBI)
set band(IREF) $pixel_rail(PS)
set band(VSS) $pixel_rail(VSS)
set band(VDD33) $pixel_rail(VDD33)
set band(DISCHARGE) $pixel_rail(PD)
set band(ROW_GATE) $pixel_rail(ROW_B)
set rail_nets {VBI IREF VSS VDD33 DISCHARGE ROW_GATE}
set free_tracks [list $pixel_rail(VG) $pixel_rail(VE) $pixel_rail(SMO) $pixel_rail(ISO)]
for {set k 1} {$k <= 7} {incr k} {
    lappend free_tracks [expr {$pixel_rail(ISO) + 1.5 * $k}]
}

# the upper row starts above the band, which rises with the pixel's link
set bias_base [expr {[lindex $free_tracks end] + 1.19}]

proc band_y {net} {
    global band free_tracks
    if {![info exists band($net)]} {
        if {[llength $free_tracks] == 0} {
            error "layout: the generator band has no track left for $net"
        }
        set band($net) [lindex $free_tracks 0]
        set free_tracks [lrange $free_tracks 1 end]
    }
    return $band($net)
}

proc reach {kind net x} {
    global reach_min reach_max
    set key $kind,$net
    if {![info exists reach_min($key)]} {
        set reach_min($key) $x
        set reach_max($key) $x
    }
    set reach_min($key) [expr {min($reach_min($key), $x)}]
    set reach_max($key) [expr {max($reach_max($key), $x)}]
}

# a source or drain stripe to its band track
proc drop {x y net} {
    v1 $x $y
    v2 $x $y
    set track [band_y $net]
    vw m3 $x $track $y 0.4
    v3 $x $track
    reach band $net $x
}

# two rows of devices, each in its own guard ring: the enable, delay,
# discharge and bias devices above the band, the buffer and clamp below it.
# sources and drains run on m3 into the band, and gates away from it to m4
# tracks of their own, which a column of m3 links joins to the band
set split [lsearch -index 0 $generator_devices tail0]
if {$split < 1} {
    error "layout: the generator has no tail0 to start its lower row"
}
set rows [list [lrange $generator_devices 0 [expr {$split - 1}]] [lrange $generator_devices $split end]]
set row_base [list $bias_base [expr {$pixel_rail(VBI) - 3.0}]]
set row_sense {1 -1}

set gate_tracks(1) {}
set gate_tracks(-1) {}
foreach row $rows sense $row_sense base $row_base {
    set tallest 0
    foreach device $row {
        set tallest [expr {max($tallest, [lindex $device 2])}]
    }
    set gate_y0($sense) [expr {$base + $sense * ($tallest + 4.0)}]
}

proc gate_y {sense net} {
    global gate_tracks gate_y0
    set index [lsearch -exact $gate_tracks($sense) $net]
    if {$index < 0} {
        lappend gate_tracks($sense) $net
        set index [expr {[llength $gate_tracks($sense)] - 1}]
    }
    return [expr {$gate_y0($sense) + $sense * 1.5 * $index}]
}

# devices, mirrored below the band: sources and drains always run to the band.
# the risers of the two rows meet in the band, so a lower device moves right
# until its risers clear every riser of the upper row
set bias_end_x $bias_x0
set upper_risers {}
foreach row $rows sense $row_sense base $row_base {
    set cursor $bias_x0
    set previous {}
    foreach device $row {
        lassign $device name kind w l drain gate source body
        set half [expr {$l / 2.0 + 1.29}]
        set x [expr {$cursor + $half}]
        set reach_sd [expr {$l / 2.0 + 0.145}]
        while {$sense < 0 && [llength $upper_risers] > 0 &&
               min([clearance [expr {$x - $reach_sd}] $upper_risers], [clearance [expr {$x + $reach_sd}] $upper_risers]) < 0.9} {
            set x [expr {$x + 0.05}]
        }
        if {$sense > 0} {
            lappend upper_risers [expr {$x - $reach_sd}] [expr {$x + $reach_sd}]
        }
        set y [expr {$base + $sense * (1.11 + $w / 2.0)}]
        set cursor [expr {$x + $half + $bias_gap}]
        place_centred $kit_cell($kind) x$name $x $y [list w $w l $l nf 1 guard 1 full_metal 1]

        set x_source [expr {$x - $l / 2.0 - 0.145}]
        set x_drain [expr {$x + $l / 2.0 + 0.145}]
        set offset [expr {$w >= 1.2 ? 0.3 : 0.0}]
        drop $x_source [expr {$y - $sense * $offset}] $source
        drop $x_drain [expr {$y + $sense * $offset}] $drain

        set y_gate [expr {$y + $sense * ($w / 2.0 + 0.40)}]
        square m1 $x $y_gate 0.38
        v1 $x $y_gate
        v2 $x $y_gate
        set track [gate_y $sense $gate]
        vw m3 $x $y_gate $track 0.4
        v3 $x $track
        reach gate$sense $gate $x

        # body, to the source on its left or along the guard bars on the band
        # side to the device before, which must be of the same kind
        set y_bar [expr {$base + $sense * 0.145}]
        if {$source eq $body} {
            set x_guard [expr {$x - $l / 2.0 - 0.815}]
            mc $x_guard $y
            hw m1 $y $x_guard $x_source 0.3
        } else {
            if {$previous eq "" || [lindex $previous 0] ne $kind} {
                error "layout: $name has its body apart from its source and no device of its kind before it"
            }
            mc $x $y_bar
            mc [lindex $previous 1] $y_bar
            hw m1 $y_bar [lindex $previous 1] $x 0.3
        }
        set previous [list $kind $x]
    }
    set bias_end_x [expr {max($bias_end_x, $cursor)}]
}

# links from the gate tracks of both rows through the band, one column a net
set x_link [expr {$bias_end_x + 1.0}]
foreach net [lsort -unique [concat $gate_tracks(1) $gate_tracks(-1)]] {
    set ends [list [band_y $net]]
    v3 $x_link [band_y $net]
    reach band $net $x_link
    foreach sense {1 -1} {
        if {[lsearch -exact $gate_tracks($sense) $net] >= 0} {
            set y [gate_y $sense $net]
            lappend ends $y
            v3 $x_link $y
            reach gate$sense $net $x_link
        }
    }
    vw m3 $x_link [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.4
    set x_link [expr {$x_link + 1.0}]
}

# replica column and isolated base: SEL_B and PI to VDD33, DSEL_B to VSS
set replica_x [expr {$line_pixels * $pitch}]
set tie_vdd [expr {$bias_right + 2.0}]
set tie_vss [expr {$bias_right + 3.5}]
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
vw m3 $tie_vdd $band(VDD33) $pixel_y_pi 0.4
v3 $tie_vdd $band(VDD33)
set x_dsel [expr {$replica_x + $pixel_x_dsel}]
v3 $x_dsel $y_sel
vw m4 $x_dsel $y_sel $y_dsel 0.6
hw m4 $y_dsel $x_dsel $tie_vss 0.6
v3 $tie_vss $y_dsel
vw m3 $tie_vss $band(VSS) $y_dsel 0.4
v3 $tie_vss $band(VSS)
reach band VDD33 $tie_vdd
reach band VSS $tie_vss

# tracks, the rails continued from the replica's edge
foreach key [array names reach_min] {
    lassign [split $key ,] kind net
    set x1 $reach_min($key)
    set x2 $reach_max($key)
    if {$kind eq "gate1"} {
        hw m4 [gate_y 1 $net] [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] 0.8
    } elseif {$kind eq "gate-1"} {
        hw m4 [gate_y -1 $net] [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] 0.8
    } elseif {[lsearch -exact $rail_nets $net] >= 0} {
        hw m4 $band($net) [expr {$bias_right - 0.5}] [expr {$x2 + 0.4}] 0.8
    } else {
        hw m4 $band($net) [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] 0.8
    }
}
