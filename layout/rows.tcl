# Row-and-track drawing shared by the layout scripts. Kit devices stand in rows between two
# buses of horizontal m2 tracks: sources and drains go up to the upper bus, gates down to the
# lower bus, each guard ring up to its supply or bulk track, and m3 risers join the tracks of
# different banks. A track spans exactly the taps made on it.

# DRAWING
# Internal units per micron, set once the top cell is loaded
proc um {value} {
    return [expr {round($value * $::per_um)}]
}

proc measure_grid {} {
    snap internal
    box 0um 0um 1um 1um
    set ::per_um [lindex [box values] 2]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

proc cut {layer x y {size 0.32}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {layer x y net} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net n $layer
    port make
}

# Internal nets are only named, so they stay out of the port list.
proc mark_net {layer x y net} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net n $layer
}


# DEVICES
# A generic net of a side row: side_nets take the suffix, side_renames map to another name.
proc side_net {net suffix} {
    global side_nets side_renames
    if {$suffix eq ""} {
        return $net
    }
    if {$net in $side_nets} {
        return $net$suffix
    }
    if {[dict exists $side_renames $suffix $net]} {
        return [dict get $side_renames $suffix $net]
    }
    return $net
}

proc family {type} {
    return [string index $type 0]
}

proc overlaps {r rects} {
    lassign $r x1 y1 x2 y2
    foreach other $rects {
        lassign $other a1 b1 a2 b2
        if {$x1 < $a2 && $a1 < $x2 && $y1 < $b2 && $b1 < $y2} {
            return 1
        }
    }
    return 0
}

# Contacts of a generated device, read back from its saved view: the left guard-ring strip,
# the diffusion stripes left to right and the gate contacts, in microns from its origin. A
# resistor's upper contact counts as a stripe and its lower one as the gate. A MIM capacitor
# gives its plate outline and top-plate contact.
proc device_geometry {cell} {
    set scale 0.01
    set layer ""
    set contacts {}
    set poly_contacts {}
    set box {1e9 1e9 -1e9 -1e9}
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\w+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer in {checkpaint properties}} {
                continue
            }
            set r [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, [lindex $r 0])}] [expr {min($by1, [lindex $r 1])}] \
                [expr {max($bx2, [lindex $r 2])}] [expr {max($by2, [lindex $r 3])}]]
            if {$layer eq "viali"} {
                lappend contacts $r
            } elseif {$layer eq "polycont"} {
                lappend poly_contacts $r
            } elseif {$layer eq "mimcapcontact"} {
                set top_plate $r
            }
        }
    }
    close $file
    if {[info exists top_plate]} {
        return [dict create box $box top $top_plate]
    }

    set left [tcl::mathfunc::min {*}[lmap r $contacts {lindex $r 0}]]
    set ring {}
    set stripes {}
    set gates {}
    foreach r $contacts {
        lassign $r x1 y1 x2 y2
        if {abs($x1 - $left) < 0.001} {
            if {$ring eq ""} {
                set ring $r
            }
            lassign $ring rx1 ry1 rx2 ry2
            set ring [list $rx1 [expr {min($ry1, $y1)}] $rx2 [expr {max($ry2, $y2)}]]
        } elseif {[overlaps $r $poly_contacts] || ($poly_contacts eq "" && $y1 + $y2 < 0)} {
            lappend gates $r
        } else {
            lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    foreach r $gates {
        if {[lindex $r 1] > [lindex [lindex $stripes 0] 1]} {
            error "$cell has gate contacts above its channel"
        }
    }
    return [dict create box $box ring $ring stripes $stripes gates $gates]
}

# Gate contacts go at the bottom only and the guard-ring contacts on the left side only,
# which leaves the top free for the source and drain wires.
proc make_devices {} {
    global device_types geometry
    foreach {type spec} $device_types {
        lassign $spec device parameters
        if {[string match *fet* $device]} {
            lappend parameters topc 0 botc 1
        }
        if {![string match cap* $device]} {
            lappend parameters guard 1 viagl 100 viagr 0 viagt 0 viagb 0
        }
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $type {*}$parameters
        dict set geometry $type cell [instance list celldef $type]
    }
    writeall force {*}[lmap type [dict keys $geometry] {dict get $geometry $type cell}]
    foreach type [dict keys $geometry] {
        dict set geometry $type [dict merge [dict get $geometry $type] \
            [device_geometry [dict get $geometry $type cell]]]
    }
}

# TRACKS AND ROWS
proc track_y {bank bus net} {
    global bank_tracks bank_top track_pitch
    set k [lsearch -exact [dict get $bank_tracks $bank $bus] $net]
    if {$k < 0} {
        error "no $bus track for $net in the $bank bank"
    }
    return [expr {[dict get $bank_top $bank $bus] - $k * $track_pitch}]
}

# Records a tap on a track, so each track spans exactly its taps.
proc tap {bank bus generic suffix x} {
    global track_taps
    set net [side_net $generic $suffix]
    set side [expr {$net eq $generic ? "" : $suffix}]
    dict lappend track_taps [list $bank $bus $net $generic $side] $x
    return [track_y $bank $bus $generic]
}

# A MIM capacitor: the top plate rises in m4 to its upper track, the bottom plate drops in m3
# to its lower track.
proc place_cap {bank label type x0 y0 flip top bottom suffix} {
    global geometry
    set g [dict get $geometry $type]
    box values 0 0 0 0
    getcell [dict get $g cell] [expr {$flip < 0 ? "h" : "0"}] child 0 0 parent [um $x0] [um $y0]
    identify $label
    lassign [dict get $g top] x1 y1 x2 y2
    set x [expr {$x0 + $flip * ($x1 + $x2) / 2.0}]
    set y [tap $bank upper [lindex $top 0] $suffix $x]
    rect m4 [expr {$x - 0.5}] [expr {$y0 + $y2 - 0.5}] [expr {$x + 0.5}] [expr {$y + 1.0}]
    cut via3 $x [expr {$y + 0.7}] 0.4
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.95}]
    cut via2 $x $y 0.3
    lassign [dict get $g box] x1 y1 x2 y2
    set x [expr {$x0 + $flip * ($x1 + $x2) / 2.0}]
    set y [tap $bank lower $bottom $suffix $x]
    rect m3 [expr {$x - 0.3}] [expr {$y0 + $y1 + 0.1}] [expr {$x + 0.3}] [expr {$y - 0.3}]
    cut via2 $x $y 0.3
}

proc place_device {bank label type x0 y0 flip nets gate suffix bulk} {
    global geometry
    if {[family $type] eq "c"} {
        place_cap $bank $label $type $x0 $y0 $flip $nets $gate $suffix
        return
    }
    set g [dict get $geometry $type]
    box values 0 0 0 0
    getcell [dict get $g cell] [expr {$flip < 0 ? "h" : "0"}] child 0 0 parent [um $x0] [um $y0]
    identify $label

    # sources and drains up
    if {[llength [dict get $g stripes]] != [llength $nets]} {
        error "$label: [llength [dict get $g stripes]] stripes for nets $nets"
    }
    foreach stripe [dict get $g stripes] net $nets {
        lassign $stripe xc y1 y2
        set x [expr {$x0 + $flip * $xc}]
        set y [tap $bank upper $net $suffix $x]
        rect m1 [expr {$x - 0.13}] [expr {$y0 + $y2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        cut via1 $x $y 0.26
    }

    # gate contacts joined, then down
    set gx1 1e9
    set gx2 -1e9
    foreach r [dict get $g gates] {
        lassign $r x1 y1 x2 y2
        set gx1 [expr {min($gx1, $x1 - 0.06)}]
        set gx2 [expr {max($gx2, $x2 + 0.06)}]
        set gy1 [expr {$y1 - 0.03}]
        set gy2 [expr {$y2 + 0.03}]
    }
    rect m1 [expr {$x0 + $flip * $gx1}] [expr {$y0 + $gy1}] [expr {$x0 + $flip * $gx2}] [expr {$y0 + $gy2}]
    set x [expr {$x0 + $flip * ($gx1 + $gx2) / 2.0}]
    set y [tap $bank lower $gate $suffix $x]
    rect m1 [expr {$x - 0.145}] [expr {$y0 + $gy2}] [expr {$x + 0.145}] [expr {$y - 0.2}]
    cut via1 $x $y 0.26

    # guard ring up to its supply or bulk net
    lassign [dict get $g ring] x1 y1 x2 y2
    set x [expr {$x0 + $flip * ($x1 + $x2) / 2.0}]
    if {$bulk eq ""} {
        set bulk [expr {[family $type] eq "p" ? "vdd" : "vss"}]
    }
    set y [tap $bank upper $bulk $suffix $x]
    rect m1 [expr {$x - 0.13}] [expr {$y0 + $y2 - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    cut via1 $x $y 0.26
}

# nwells keep their 1.27 um spacing, MIMs their 1.34 um, and each well type keeps 3 um from
# the next
proc device_gap {type1 type2} {
    if {[family $type1] ne [family $type2]} {
        return 3.0
    }
    return [dict get {h 1.0 n 0.6 l 0.6 p 1.4 r 0.6 c 1.6} [family $type1]]
}

proc device_size {type} {
    lassign [dict get $::geometry $type box] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc row_size {devices} {
    set width 0
    set height 0
    set previous ""
    foreach {label type nets gate} $devices {
        if {$previous ne ""} {
            set width [expr {$width + [device_gap $previous $type]}]
        }
        lassign [device_size $type] w h
        set width [expr {$width + $w}]
        set height [expr {max($height, $h)}]
        set previous $type
    }
    return [list $width $height]
}

# A side row runs from start (distance from the axis) outwards, p side mirrored to the left.
# The centre row (sign 0) runs left to right from start.
proc place_row {bank devices start sign suffix row_top} {
    global geometry
    set u $start
    set previous ""
    set ordered {}
    foreach {label type nets gate} $devices {
        lappend ordered [list $label $type $nets $gate]
    }
    if {$sign != 0} {
        set ordered [lreverse $ordered]
    }
    foreach device $ordered {
        lassign $device label type nets gate
        set label $label[expr {$sign < 0 ? "P" : ($sign > 0 ? "N" : "")}]
        set bulk [expr {[dict exists $::device_bulk $label] ? [dict get $::device_bulk $label] : ""}]
        if {$previous ne ""} {
            set u [expr {$u + [device_gap $previous $type]}]
        }
        lassign [dict get $geometry $type box] x1 y1 x2 y2
        set y0 [expr {$row_top - $y2}]
        if {$sign == 0} {
            place_device $bank $label $type [expr {$u - $x1}] $y0 1 $nets $gate $suffix $bulk
        } elseif {$sign < 0} {
            place_device $bank $label $type [expr {-$u - $x2}] $y0 1 $nets $gate $suffix $bulk
        } else {
            place_device $bank $label $type [expr {$u + $x2}] $y0 -1 $nets $gate $suffix $bulk
        }
        set u [expr {$u + $x2 - $x1}]
        set previous $type
    }
    return $u
}

# m3 from an upper track to the lower track of the same net
proc jumper {bank net x} {
    set y1 [tap $bank upper $net "" $x]
    set y2 [tap $bank lower $net "" $x]
    rect m3 [expr {$x - 0.3}] [expr {$y2 - 0.3}] [expr {$x + 0.3}] [expr {$y1 + 0.3}]
    cut via2 $x $y1 0.3
    cut via2 $x $y2 0.3
}

# m3 between tracks of two banks
proc riser {net bank1 bus1 bank2 bus2 suffix x {width 0.6}} {
    set y1 [tap $bank1 $bus1 $net $suffix $x]
    set y2 [tap $bank2 $bus2 $net $suffix $x]
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.3}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.3}]
    cut via2 $x $y1 0.3
    cut via2 $x $y2 0.3
}

proc bus_bottom {bank bus} {
    global bank_tracks bank_top track_pitch
    return [expr {[dict get $bank_top $bank $bus] - ([llength [dict get $bank_tracks $bank $bus]] - 1) * $track_pitch}]
}

# A bank whose upper bus starts at upper_top: returns the row top. MIM rows keep their buses
# farther off, for capm.11.
proc stack_bank {bank upper_top devices_list {clearance 1.2}} {
    global bank_top bank_tracks track_pitch
    set row_top [expr {$upper_top - ([llength [dict get $bank_tracks $bank upper]] - 1) * $track_pitch - $clearance}]
    set height 0
    foreach devices $devices_list {
        set height [expr {max($height, [lindex [row_size $devices] 1])}]
    }
    dict set bank_top $bank upper $upper_top
    dict set bank_top $bank lower [expr {$row_top - $height - $clearance}]
    return $row_top
}

# An m4 spine from y_from down or up to an upper track of a bank, through m3 at its end
proc drop_m4 {bank generic suffix x y_from} {
    set y [tap $bank upper $generic $suffix $x]
    rect m4 [expr {$x - 0.3}] $y_from [expr {$x + 0.3}] [expr {$y + ($y_from > $y ? 0.45 : 1.0)}]
    cut via3 $x [expr {$y + 0.7}] 0.4
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.95}]
    cut via2 $x $y 0.3
}

proc draw_tracks {} {
    global track_taps port_nets
    set named [dict create]
    dict for {key taps} $track_taps {
        lassign $key bank bus net generic side
        set y [track_y $bank $bus $generic]
        set x1 [expr {[tcl::mathfunc::min {*}$taps] - 0.35}]
        set x2 [expr {[tcl::mathfunc::max {*}$taps] + 0.35}]
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        if {[dict exists $named $net]} {
            continue
        }
        dict set named $net 1
        set x [expr {$side eq "n" ? $x2 - 0.1 : $x1 + 0.1}]
        if {$net in $port_nets && $::pins_on_tracks} {
            pin m2 $x $y $net
        } else {
            mark_net m2 $x $y $net
        }
    }
}

