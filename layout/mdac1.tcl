# Run after ota.tcl in the same folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc mdac1.tcl

# GRID
# Units sit on a 5.1 x 3.7 um pitch. capm.11 keeps a MIM 1.34 um from any other plate, which sets both.
set pitch_x 5.1
set pitch_y 3.7
set core_columns 12
set inner_x 6.0         ;# centre of the inner dummy column from the array's axis

# Units on each side, bottom plate net by group. The trim rows hold exactly the groups t3 to b.
set unit_count {sa 27 sb 27 f 53 ff 1 t3 8 t2 4 t1 2 t0 1 b 1}

# m2 tracks under a row, as offsets from its centre
set track_offset {-0.75 -0.25 0.25 0.75}

# UNIT GEOMETRY
# Offsets from a unit's origin in the orientation that the generator draws. The top plate is
# taken up by its own m4, the bottom plate by the m4 strip on the right.
set top_x -0.73
set via2_x 0.8
set strip_x {1.43 1.91}

source [file join [file dirname [info script]] rows.tcl]
set device_bulk [dict create]
set pins_on_tracks 1

# UNIT CELLS
# The generator draws from 2 x 2 um, so the fractional unit of Cf (1.5 x 2 um) is drawn in
# place with the same plate, strip and contact positions.
set fraction_w 1.5
proc make_unit {} {
    load mdac1_scratch -force
    measure_grid
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 2 l 2 nx 1 ny 1
    set ::unit_cell [instance list celldef unit]
}

proc draw_half_unit {x y flip} {
    rect m3 [expr {$x - 1.93}] [expr {$y - 1.2}] [expr {$x + 1.93}] [expr {$y + 1.2}]
    rect via3 [expr {$x + $flip * 1.51}] [expr {$y - 1.06}] [expr {$x + $flip * 1.83}] [expr {$y + 1.06}]
    rect m4 [expr {$x + $flip * 1.43}] [expr {$y - 1.14}] [expr {$x + $flip * 1.91}] [expr {$y + 1.14}]
    set edge [expr {-0.23 - $::fraction_w}]
    set middle [expr {-0.23 - $::fraction_w / 2.0}]
    rect mimcap [expr {$x + $flip * $edge}] [expr {$y - 1.0}] [expr {$x + $flip * -0.23}] [expr {$y + 1.0}]
    rect mimcc [expr {$x + $flip * ($middle - 0.3)}] [expr {$y - 0.8}] [expr {$x + $flip * ($middle + 0.3)}] [expr {$y + 0.8}]
    rect m4 [expr {$x + $flip * ($middle - 0.305)}] [expr {$y - 0.805}] [expr {$x + $flip * ($middle + 0.305)}] [expr {$y + 0.805}]
}

# CORE PLACEMENT
# Rows 0 and 1 hold the bridge and trim groups, the rows above them Cs and Cf. The bridge unit
# takes the place nearest the axis, with a dummy between it and the groups, so that the summing
# node reaches it without passing a group's plate and the trim node's track ends before the
# group tracks begin. Cs halves and
# Cf are placed in point-symmetric pairs about the centre of the main rows, so each group
# shares one centroid. The odd units (one each of sa, sb, f and the fractional unit) take the
# four places nearest the centre, and a dummy makes up an odd number of them.
proc main_rows {} {
    global unit_count core_columns
    set total 0
    foreach group {sa sb f ff} {
        incr total [dict get $unit_count $group]
    }
    set rows 9
    while {$rows * $core_columns < $total + $total % 2} {
        incr rows 2
    }
    return $rows
}

proc core_assignment {} {
    global unit_count core_columns core_rows
    set place {}
    set trim_row0 {t3 t3 t3 t3 t3 t3 t3 t3 t2 t2 t2 t2}
    set trim_row1 {d d d d d d d t1 t1 t0 d b}
    for {set c 0} {$c < $core_columns} {incr c} {
        dict set place 0,$c [lindex $trim_row0 $c]
        dict set place 1,$c [lindex $trim_row1 $c]
    }

    # main rows in local numbering, centre between the two middle columns of the middle row
    set rows [expr {$core_rows - 2}]
    set middle_row [expr {($rows - 1) / 2}]
    set middle_column [expr {$core_columns / 2 - 1}]
    set singles {}
    foreach group {f ff sa sb} {
        if {[dict get $unit_count $group] % 2} {
            lappend singles $group
        }
    }
    if {[llength $singles] % 2} {
        lappend singles d
    }
    set single_places [list $middle_row,$middle_column $middle_row,[expr {$middle_column + 1}] \
        [expr {$middle_row - 1}],$middle_column [expr {$middle_row + 1}],[expr {$middle_column + 1}]]
    if {[llength $singles] > [llength $single_places]} {
        error "too many odd groups: $singles"
    }
    foreach group $singles position $single_places {
        if {$group ne ""} {
            lassign [split $position ,] r c
            dict set place [expr {$r + 2}],$c $group
        }
    }

    # pairs on a checkerboard of one half, Cf on one colour, Cs halves alternating on the other
    set even {}
    set odd {}
    for {set r 0} {$r <= $middle_row} {incr r} {
        for {set c 0} {$c < $core_columns} {incr c} {
            if {$r == $middle_row && $c > $middle_column} {
                continue
            }
            if {[dict exists $place [expr {$r + 2}],$c]} {
                continue
            }
            if {($r + $c) % 2 == 0} {
                lappend even [list $r $c]
            } else {
                lappend odd [list $r $c]
            }
        }
    }
    set labels [lrepeat [expr {[dict get $unit_count f] / 2}] f]
    set sa_pairs [expr {[dict get $unit_count sa] / 2}]
    set sb_pairs [expr {[dict get $unit_count sb] / 2}]
    for {set k 0} {$k < max($sa_pairs, $sb_pairs)} {incr k} {
        if {$k < $sa_pairs} {
            lappend labels sa
        }
        if {$k < $sb_pairs} {
            lappend labels sb
        }
    }
    set ordered [concat $even $odd]
    if {[llength $labels] > [llength $ordered]} {
        error "[llength $labels] pairs for [llength $ordered] places"
    }
    foreach position $ordered label $labels {
        if {$label eq ""} {
            set label d
        }
        lassign $position r c
        dict set place [expr {$r + 2}],$c $label
        dict set place [expr {$rows - 1 - $r + 2}],[expr {$core_columns - 1 - $c}] $label
    }
    return $place
}

# One side: sign -1 draws the p side left of the axis, +1 the n side mirrored on the right.
proc draw_side {sign suffix place} {
    global pitch_x pitch_y core_columns core_rows inner_x track_offset top_x via2_x strip_x
    set flip [expr {-$sign}]

    set sum x$suffix
    set bridge t$suffix
    set bottom_net [dict create sa sa$suffix sb sb$suffix f f$suffix ff f$suffix \
        t3 g3$suffix t2 g2$suffix t1 g1$suffix t0 g0$suffix b $bridge d vss]
    set top_net [dict create sa $sum sb $sum f $sum ff $sum b $sum \
        t3 $bridge t2 $bridge t1 $bridge t0 $bridge]

    # tracks under each row: main, trim 0, trim 1, ring
    # The Cs halves swap tracks from row to row, so each half sees the summing node's gap
    # tracks alike; in fixed slots half a coupled 1.1 fF more to its summing node, which
    # shifted the codes of the middle DAC level by about half an LSB.
    set main_tracks [list sa$suffix sb$suffix f$suffix vss]
    set row_tracks [dict create]
    for {set r -1} {$r <= $core_rows} {incr r} {
        if {$r == -1 || $r == $core_rows} {
            dict set row_tracks $r {{} {} {} vss}
        } elseif {$r == 0} {
            dict set row_tracks $r [list g3$suffix g2$suffix {} vss]
        } elseif {$r == 1} {
            dict set row_tracks $r [list g1$suffix g0$suffix $bridge vss]
        } elseif {$r % 2} {
            dict set row_tracks $r [list sb$suffix sa$suffix f$suffix vss]
        } else {
            dict set row_tracks $r $main_tracks
        }
    }

    set outer_column_x [expr {$inner_x + ($core_columns + 1) * $pitch_x}]
    set left_end [expr {$inner_x - 1.2}]
    set spine_nets [list vss sa$suffix sb$suffix f$suffix g0$suffix g1$suffix g2$suffix g3$suffix]
    set spine_x [dict create]
    set k 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {$outer_column_x + 3.4 + 1.2 * $k}]
        incr k
    }
    set y_low [expr {-$pitch_y - 0.9}]
    set y_high [expr {$core_rows * $pitch_y + 1.2}]
    set sum_spine {2.9 3.5}
    set bridge_spine {1.7 2.3}

    # UNITS
    set count [dict create]
    set via_reach [dict create]
    for {set r -1} {$r <= $core_rows} {incr r} {
        for {set c -1} {$c <= $core_columns} {incr c} {
            set x [expr {$sign * ($inner_x + ($core_columns - $c) * $pitch_x)}]
            set y [expr {$r * $pitch_y}]
            if {$r < 0 || $r >= $core_rows || $c < 0 || $c >= $core_columns} {
                set group d
            } else {
                set group [dict get $place $r,$c]
            }
            dict incr count $group
            if {$group eq "ff"} {
                draw_half_unit $x $y $flip
            } else {
                box values 0 0 0 0
                getcell $::unit_cell [expr {$flip < 0 ? "h" : "0"}] child 0 0 parent [um $x] [um $y]
                identify [string toupper "c${group}${suffix}_[dict get $count $group]"]
            }

            # bottom plate down to its track
            set net [dict get $bottom_net $group]
            set slot [lsearch -exact [dict get $row_tracks $r] $net]
            if {$slot < 0} {
                error "row $r has no track for $net"
            }
            cut via2 [expr {$x + $flip * $via2_x}] [expr {$y + [lindex $track_offset $slot]}] 0.3
            dict lappend via_reach $r,$net [expr {abs($x + $flip * $via2_x)}]

            # top plate up or down to its gap track, a dummy shorted to its bottom plate
            if {$group eq "d"} {
                rect m4 [expr {$x + $flip * -0.6}] [expr {$y - 0.3}] [expr {$x + $flip * 1.5}] [expr {$y + 0.3}]
                continue
            }
            set direction [expr {$r == 0 || ($r == 1 && $group ne "b") ? -1 : 1}]
            set stub_x [expr {$x + $flip * $top_x}]
            rect m4 [expr {$stub_x - 0.2}] $y [expr {$stub_x + 0.2}] [expr {$y + $direction * ($pitch_y / 2.0 + 0.2)}]
        }
    }

    # M2 TRACKS AND BOTTOM-PLATE SPINES
    # Tracks of the trim rows stop at their last via. A group track beside the trim node's
    # track or under the bridge unit's plate adds its coupling to that group alone, and the
    # groups' weights then stop being binary.
    for {set r -1} {$r <= $core_rows} {incr r} {
        foreach net [dict get $row_tracks $r] offset $track_offset {
            if {$net eq ""} {
                continue
            }
            set y [expr {$r * $pitch_y + $offset}]
            if {$net eq $bridge} {
                set end [expr {[lindex $bridge_spine 0] + 0.3}]
                set reach [tcl::mathfunc::max {*}[dict get $via_reach $r,$net]]
                rect m2 [expr {$sign * ($end - 0.3)}] [expr {$y - 0.15}] [expr {$sign * ($reach + 0.3)}] [expr {$y + 0.15}]
                cut via2 [expr {$sign * $end}] $y 0.3
                rect m3 [expr {$sign * ($end - 0.3)}] [expr {$y - 0.3}] [expr {$sign * ($end + 0.3)}] [expr {$y + 0.3}]
                cut via3 [expr {$sign * $end}] $y 0.4
                continue
            }
            set start $left_end
            if {$r <= 1 && $net ne "vss"} {
                set start [expr {[tcl::mathfunc::min {*}[dict get $via_reach $r,$net]] - 0.3}]
            }
            set spine [dict get $spine_x $net]
            rect m2 [expr {$sign * $start}] [expr {$y - 0.15}] [expr {$sign * ($spine + 0.3)}] [expr {$y + 0.15}]
            cut via2 [expr {$sign * $spine}] $y 0.3
        }
    }
    foreach net $spine_nets {
        set spine [dict get $spine_x $net]
        rect m3 [expr {$sign * ($spine - 0.3)}] $y_low [expr {$sign * ($spine + 0.3)}] $y_high
        mark_net m3 [expr {$sign * $spine}] $y_high $net
    }

    # M4 GAP TRACKS AND TOP-PLATE SPINES
    # Gaps below rows 0 and 1 carry the trim node, the gaps above rows 1 to 10 the summing node.
    set outer_stub [expr {$inner_x + $core_columns * $pitch_x - $top_x + 0.2}]
    foreach {r net spine} [list -1 $bridge $bridge_spine 0 $bridge $bridge_spine] {
        set y [expr {($r + 0.5) * $pitch_y}]
        rect m4 [expr {$sign * [lindex $spine 0]}] [expr {$y - 0.2}] [expr {$sign * $outer_stub}] [expr {$y + 0.2}]
    }
    # The gap above the trim rows carries the summing node to the bridge unit alone.
    for {set c 0} {$c < $core_columns} {incr c} {
        if {[dict get $place 1,$c] eq "b"} {
            set bridge_column $c
        }
    }
    set bridge_stub [expr {$inner_x + ($core_columns - $bridge_column) * $pitch_x - $top_x + 0.2}]
    for {set r 1} {$r < $core_rows} {incr r} {
        set y [expr {($r + 0.5) * $pitch_y}]
        set end [expr {$r == 1 ? $bridge_stub : $outer_stub}]
        rect m4 [expr {$sign * [lindex $sum_spine 0]}] [expr {$y - 0.2}] [expr {$sign * $end}] [expr {$y + 0.2}]
    }
    rect m4 [expr {$sign * [lindex $bridge_spine 0]}] [expr {-0.5 * $pitch_y - 0.2}] \
        [expr {$sign * [lindex $bridge_spine 1]}] [expr {$pitch_y + 0.5}]
    rect m4 [expr {$sign * [lindex $sum_spine 0]}] [expr {1.5 * $pitch_y - 0.2}] \
        [expr {$sign * [lindex $sum_spine 1]}] [expr {($core_rows - 0.5) * $pitch_y + 0.2}]
    mark_net m4 [expr {$sign * 2.0}] [expr {-0.5 * $pitch_y}] $bridge
    mark_net m4 [expr {$sign * 3.2}] [expr {($core_rows - 0.5) * $pitch_y}] $sum
    return $count
}

# SWITCH BANKS
# Devices hang between two buses of m2 tracks. Sources and drains go up to the upper bus,
# gates down to the lower bus, and each guard ring up to its supply track. The bottom bank
# holds every switch on the bottom plates and the trim node, the top bank the summing-node
# reset, the CMFB bank the common-mode sense switches above their capacitors, and the two
# decap banks the filter capacitors of the CMFB bias. Generic net names with a side (x, t, sa,
# in, ua, dpa ...) take the side's own net. In the CMFB bank a static track lies between the
# output and ua, between ka and kb, and between ub and ctrl.
set track_pitch 0.7
set bank_tracks {
    bottom {
        upper {t sa sb f g0 g1 g2 g3 in r vrefp vrefn vbin op on t0b t1b t2b t3b vdd vss}
        lower {psx pax pse dpa dna dpb dnb t0 t1 t2 t3 t0b t1b t2b t3b}
    }
    top {
        upper {x vbin vss}
        lower {pse}
    }
    cmfb {
        upper {ua ka vcm kb ub vbf ctrl cmr vss r vbr}
        lower {psx pax ps pa psb pab vbcm vbm}
    }
    decap_a {
        upper {vss}
        lower {vbr vbf}
    }
    decap_b {
        upper {vss}
        lower {vbr vbf}
    }
    interface {
        upper {op vdd on vss vbin ctrl vbcm ps pa ibias}
        lower {}
    }
}

# generator and its parameters, w per finger
set device_types {
    hv10 {nfet_g5v0d10v5 {w 10 l 0.5 nf 1}}
    hv20 {nfet_g5v0d10v5 {w 10 l 0.5 nf 2}}
    hv1 {nfet_g5v0d10v5 {w 1 l 0.5 nf 1}}
    hv4 {nfet_g5v0d10v5 {w 4 l 0.5 nf 1}}
    n10 {nfet_01v8 {w 10 l 0.15 nf 1}}
    n4 {nfet_01v8 {w 4 l 0.15 nf 1}}
    n2 {nfet_01v8 {w 2 l 0.15 nf 1}}
    n1 {nfet_01v8 {w 1 l 0.15 nf 1}}
    n042 {nfet_01v8 {w 0.42 l 0.15 nf 1}}
    l042 {nfet_01v8_lvt {w 0.42 l 0.15 nf 1}}
    l084 {nfet_01v8_lvt {w 0.84 l 0.15 nf 1}}
    l2 {nfet_01v8_lvt {w 2 l 0.15 nf 1}}
    l1 {nfet_01v8_lvt {w 1 l 0.15 nf 1}}
    ncap {nfet_01v8 {w 10 l 20 nf 1}}
    p20 {pfet_01v8 {w 20 l 0.15 nf 1}}
    p8 {pfet_01v8 {w 8 l 0.15 nf 1}}
    p2 {pfet_01v8 {w 2 l 0.15 nf 1}}
    r6 {res_high_po_0p35 {l 6}}
    r9 {res_high_po_0p35 {l 9}}
}

# Each side from its outer edge inwards: name, type, nets of the diffusion stripes, gate.
# The signal switches sit under the bottom-plate spines, the trim switches under the trim rows.
set side_devices {
    MIA hv10 {in sa} psx
    MIB hv10 {in sb} psx
    MIF hv20 {in f in} psx
    MFO hv20 {r f r} pax
    MRNA n10 {vrefn sa} dna
    MRNB n10 {vrefn sb} dnb
    MTN3 n4 {f g3} t3
    MTB3 n1 {vbin g3} t3b
    MTN2 n4 {f g2} t2
    MTB2 n1 {vbin g2} t2b
    MTN1 n4 {f g1} t1
    MTB1 n1 {vbin g1} t1b
    MTN0 n4 {f g0} t0
    MTB0 n1 {vbin g0} t0b
    MT n1 {vbin t} pse
    MRPA p20 {vrefp sa} dpa
    MRPB p20 {vrefp sb} dpb
    MTP3 p8 {f g3} t3b
    MTP2 p8 {f g2} t2b
    MTP1 p8 {f g1} t1b
    MTP0 p8 {f g0} t0b
}

# Shared devices about the axis, left to right: trim-bit inverters and the output reset switch
set centre_devices {
    MIP0 p2 {vdd t0b} t0
    MIP1 p2 {vdd t1b} t1
    MIP2 p2 {vdd t2b} t2
    MIP3 p2 {vdd t3b} t3
    MOR hv10 {op on} psx
    MIN0 n1 {vss t0b} t0
    MIN1 n1 {vss t1b} t1
    MIN2 n1 {vss t2b} t2
    MIN3 n1 {vss t3b} t3
}

set top_devices {
    MX n10 {vbin x} pse
}

# CMFB: the A and B sense sets swap every phase
set cmfb_units 24       ;# units of each sense capacitor
set cmfb_sense_on_top 0
set cmfb_shield_pitch 5.1  ;# row pitch where an A row faces a B row
set cmfb_side_devices {
    MMOA hv4 {r ua} psx
    MMVA hv1 {vcm ua} pax
    MMOB hv4 {r ub} pax
    MMVB hv1 {vcm ub} psx
}
set cmfb_centre_devices {
    MMCA l084 {ctrl ka} ps
    MMBA n2 {vbf ka} pa
    MMD1 l1 {ctrl ctrl} ps
    MMR1 l2 {ctrl cmr} psb
    RCB1 r6 {vbr} vbcm
    RCB2 r9 {vbr} vbm
    RCB3 r9 {vbf} vbm
    MMR2 l2 {vbf cmr} pab
    MMD2 l1 {ctrl ctrl} pa
    MMCB l084 {ctrl kb} pa
    MMBB n2 {vbf kb} ps
}

# The bias filter's MOS capacitors are fingers of W = 10 um and L = 20 um in two rows: MCF
# (twelve, on vbr) in the middle and MCS (eight, on vbf) at the ends.
set decap_a_devices {}
set decap_b_devices {}
foreach {bank first} {a 0 b 6} {
    set devices {}
    for {set k 0} {$k < 6} {incr k} {
        lappend devices MCF[expr {$first + $k}] ncap {vss vss} vbr
    }
    set k [expr {$first / 6 * 4}]
    set devices [concat [list MCS$k ncap {vss vss} vbf MCS[incr k] ncap {vss vss} vbf] $devices \
        [list MCS[incr k] ncap {vss vss} vbf MCS[incr k] ncap {vss vss} vbf]]
    set decap_${bank}_devices $devices
}

set side_nets {x t sa sb f g0 g1 g2 g3 in r ua ub}
set side_renames {p {dpa dapb dna dan dpb dbpb dnb dbn} n {dpa danb dna dap dpb dbnb dnb dbp}}

set port_nets {inp inn op on rp rn vrefp vrefn vcm ps psb pse pseb psx pa pab pax dap dapb dan danb
    dbp dbpb dbn dbnb ibias t3 t2 t1 t0 vdd vss}

# AMPLIFIER
# The ota cell (drawn by ota.tcl in the same folder) sits mirrored above the top bank, so that
# each input faces its summing node, with its ports on m3 at its lower edge. The inputs drop
# straight to the summing-node tracks of the top bank. The other ports drop to the interface
# tracks below the cell, which run out to riser columns beyond the banks for the nets that live
# at the bottom; the outputs cross the axis there.
# pgp and pgn stay inside the amplifier.
set amplifier_nets {outp op outn on ctrl ctrl vbcm vbcm vbin vbin ps ps pa pa ibias ibias
    vdd vdd vss vss}

# CMFB SENSE CAPACITORS
# Each side holds its A and B capacitors in four rows, A B B A, so both sets share a centroid.
# Bottom plates go by via2 to one m2 track a row and out to m3 spines at the outer edge. Top
# plates go up or down to m4 gap tracks, A below and above the block and B in its middle, which
# rise at the outer edge to the CMFB bank. The sense nodes ka and kb sit on the bottom plates
# as in the schematic; with cmfb_sense_on_top they move to the top plates, whose gap tracks
# then run across both sides.
# Where an A row faces a B row the pitch widens to cmfb_shield_pitch for a grounded m3 and m4
# strip, since the node of the set in refresh must not follow the other set: 17 fF of plate
# fringe between ka and kb carried 7 mV of a rail into the next reset. capm.11 keeps the m3
# strip 1.34 um from both MIMs. A vss spine between the A and B spines takes the strips.
proc cmfb_rows {} {
    global pitch_y cmfb_shield_pitch
    set middle [expr {$cmfb_shield_pitch + $pitch_y}]
    return [list 0 $cmfb_shield_pitch $middle [expr {$middle + $cmfb_shield_pitch}]]
}

proc draw_cmfb_caps {y_base} {
    global pitch_x pitch_y inner_x top_x via2_x cmfb_units cmfb_sense_on_top unit_cell
    set columns [expr {$cmfb_units / 2}]
    set outer [expr {$inner_x + $columns * $pitch_x}]
    set spine [dict create]
    foreach net {ka ua vss ub kb} k {0 1 2 3 4} {
        dict set spine $net [expr {$outer + 3.4 + 1.2 * $k}]
    }
    if {$cmfb_sense_on_top} {
        set plates {bottom {a ua b ub} top {a ka b kb}}
    } else {
        set plates {bottom {a ka b kb} top {a ua b ub}}
    }
    set rows [lmap offset [cmfb_rows] {expr {$y_base + $offset}}]
    lassign $rows y0 y1 y2 y3
    set gaps [dict create a [list [expr {$y0 - $pitch_y / 2.0}] [expr {$y3 + $pitch_y / 2.0}]] \
        b [list [expr {($y1 + $y2) / 2.0}]]]
    set shields [list [expr {($y0 + $y1) / 2.0}] [expr {($y2 + $y3) / 2.0}]]
    foreach {sign suffix} {-1 p 1 n} {
        set flip [expr {-$sign}]
        set count 0
        foreach y $rows group {a b b a} direction {-1 1 -1 1} {
            for {set c 0} {$c < $columns} {incr c} {
                set x [expr {$sign * ($inner_x + $c * $pitch_x)}]
                box values 0 0 0 0
                getcell $unit_cell [expr {$flip < 0 ? "h" : "0"}] child 0 0 parent [um $x] [um $y]
                identify [string toupper "cm${group}${suffix}_[incr count]"]
                cut via2 [expr {$x + $flip * $via2_x}] [expr {$y - 0.25}] 0.3
                set stub_x [expr {$x + $flip * $top_x}]
                rect m4 [expr {$stub_x - 0.2}] $y [expr {$stub_x + 0.2}] [expr {$y + $direction * ($pitch_y / 2.0 + 0.2)}]
            }
            set x [expr {$sign * [dict get $spine [dict get $plates bottom $group]]}]
            rect m2 [expr {$sign * ($inner_x - 1.2)}] [expr {$y - 0.4}] [expr {$x + $sign * 0.3}] [expr {$y - 0.1}]
            cut via2 $x [expr {$y - 0.25}] 0.3
        }

        # bottom-plate spines and top-plate risers up to the CMFB bank
        foreach net [dict values [dict get $plates bottom]] {
            set x [expr {$sign * [dict get $spine $net]}]
            set y [tap cmfb upper $net $suffix $x]
            rect m3 [expr {$x - 0.3}] [expr {$y_base - 0.55}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            cut via2 $x $y 0.3
        }
        foreach {group net} [dict get $plates top] {
            set x [expr {$sign * [dict get $spine $net]}]
            set y [tap cmfb upper $net $suffix $x]
            set y_gaps [dict get $gaps $group]
            rect m3 [expr {$x - 0.3}] [expr {[lindex $y_gaps 0] - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            cut via2 $x $y 0.3
            foreach y_gap $y_gaps {
                rect m4 [expr {$x - 0.3}] [expr {$y_gap - 0.3}] [expr {$x + 0.3}] [expr {$y_gap + 0.3}]
                cut via3 $x $y_gap 0.4
                set inner [expr {$cmfb_sense_on_top ? -$x : $sign * ($inner_x - 0.5)}]
                rect m4 $inner [expr {$y_gap - 0.2}] [expr {$x + $sign * 0.3}] [expr {$y_gap + 0.2}]
            }
        }

        # shields, joined at the outer end and run under the ka and ua spines to vss
        set x_start [expr {$sign * ($inner_x - 2.5)}]
        set x_end [expr {$sign * ($outer + 1.6)}]
        set x_vss [expr {$sign * [dict get $spine vss]}]
        foreach y $shields {
            foreach layer {m3 m4} {
                rect $layer $x_start [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
            }
            rect m4 [expr {$x_end - 0.3}] [expr {$y - 0.3}] [expr {$x_end + 0.3}] [expr {$y + 0.3}]
            rect m3 [expr {$x_end - $sign * 0.3}] [expr {$y - 0.3}] [expr {$x_end + $sign * 0.9}] [expr {$y + 0.3}]
            cut via3 $x_end $y 0.4
            cut via2 [expr {$x_end + $sign * 0.6}] $y 0.3
            rect m2 [expr {$x_end + $sign * 0.3}] [expr {$y - 0.15}] [expr {$x_vss + $sign * 0.3}] [expr {$y + 0.15}]
            cut via2 $x_vss $y 0.3
        }

        # vcm runs between the ka and kb tracks of the bank as far as the kb spine
        tap cmfb upper vcm "" [expr {$sign * [dict get $spine kb]}]
    }
    return [dict create end [expr {[dict get $spine kb] + 1.5}] shield [dict get $spine vss]]
}

proc draw_banks {} {
    global bank_top bank_tracks track_pitch side_devices centre_devices top_devices
    global pitch_x pitch_y inner_x core_columns core_rows

    # BOTTOM BANK
    set row_top [stack_bank bottom -6.2 [list $side_devices $centre_devices]]

    set half [expr {[lindex [row_size $centre_devices] 0] / 2.0}]
    place_row bottom $centre_devices [expr {-$half}] 0 "" $row_top
    foreach {sign suffix} {-1 p 1 n} {
        set bottom_end [place_row bottom $side_devices [expr {$half + 3.0}] $sign $suffix $row_top]
    }

    # inverter outputs down to the gates, over the inverters
    foreach net {t0b t1b t2b t3b} k {0 1 2 3} {
        jumper bottom $net [expr {-$half + 0.6 + 0.9 * $k}]
    }

    # TOP BANK
    set array_top [expr {$core_rows * $pitch_y + 1.2}]
    set lower_top [expr {$array_top + 1.6}]
    set row_top [expr {$lower_top + 1.2 + [lindex [row_size $top_devices] 1]}]
    dict set bank_top top lower $lower_top
    dict set bank_top top upper [expr {$row_top + 1.2 + ([llength [dict get $bank_tracks top upper]] - 1) * $track_pitch}]
    foreach {sign suffix} {-1 p 1 n} {
        place_row top $top_devices 4.6 $sign $suffix $row_top
    }

    # SPINES TO THE BANKS
    # Bottom plates and trim nodes drop from the array's outer spines, the summing nodes rise
    # from its inner spines. vbin and pse cross between the banks on the axis, vbin on both
    # sides of pse so that the clock sees the same coupling from each side.
    set outer_column_x [expr {$inner_x + ($core_columns + 1) * $pitch_x}]
    set y_low [expr {-$pitch_y - 0.9}]
    foreach {sign suffix} {-1 p 1 n} {
        set k 0
        foreach net {vss sa sb f g0 g1 g2 g3} {
            set x [expr {$sign * ($outer_column_x + 3.4 + 1.2 * $k)}]
            set y [tap bottom upper $net $suffix $x]
            rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $y_low
            cut via2 $x $y 0.3
            incr k
        }
        set x [expr {$sign * $outer_column_x + $sign * 3.4}]
        set y [tap top upper vss "" $x]
        rect m3 [expr {$x - 0.3}] $array_top [expr {$x + 0.3}] [expr {$y + 0.3}]
        cut via2 $x $y 0.3

        drop_m4 bottom t $suffix [expr {$sign * 2.0}] [expr {-0.5 * $pitch_y}]
        drop_m4 top x $suffix [expr {$sign * 3.2}] [expr {($core_rows - 0.5) * $pitch_y}]
        riser vbin bottom upper top upper "" [expr {$sign * 1.0}] 0.4
    }
    riser pse bottom lower top lower "" 0

    # CMFB BANK
    global cmfb_side_devices cmfb_centre_devices decap_a_devices decap_b_devices
    set row_top [stack_bank cmfb [expr {[bus_bottom bottom lower] - 2.0}] \
        [list $cmfb_side_devices $cmfb_centre_devices]]
    set half [expr {[lindex [row_size $cmfb_centre_devices] 0] / 2.0}]
    place_row cmfb $cmfb_centre_devices [expr {-$half}] 0 "" $row_top
    foreach {sign suffix} {-1 p 1 n} {
        place_row cmfb $cmfb_side_devices [expr {$half + 3.0}] $sign $suffix $row_top
        set x [expr {$sign * ($bottom_end + 1.0)}]
        riser r bottom upper cmfb upper $suffix $x
        riser psx bottom lower cmfb lower "" [expr {$x + $sign * 1.2}]
        riser pax bottom lower cmfb lower "" [expr {$x + $sign * 2.4}]
        riser vss bottom upper cmfb upper "" [expr {$x + $sign * 3.6}]
    }

    # CMFB CAPACITORS AND BIAS FILTER
    set y_base [expr {[bus_bottom cmfb lower] - 1.6 - [lindex [cmfb_rows] end] - 0.5 * $pitch_y}]
    set caps [draw_cmfb_caps $y_base]
    set caps_end [dict get $caps end]
    set row_top [stack_bank decap_a [expr {$y_base - 0.5 * $pitch_y - 1.4}] [list $decap_a_devices]]
    set half [expr {[lindex [row_size $decap_a_devices] 0] / 2.0}]
    place_row decap_a $decap_a_devices [expr {-$half}] 0 "" $row_top
    set row_top [stack_bank decap_b [expr {[bus_bottom decap_a lower] - 1.4}] [list $decap_b_devices]]
    place_row decap_b $decap_b_devices [expr {-$half}] 0 "" $row_top
    riser vbr decap_a lower cmfb upper "" 0
    riser vbr decap_b lower decap_a lower "" 0
    foreach sign {-1 1} {
        riser vss decap_a upper cmfb upper "" [expr {$sign * [dict get $caps shield]}]
        riser vss decap_b upper decap_a upper "" [expr {$sign * $caps_end}]
        riser vbf decap_a lower cmfb upper "" [expr {$sign * ($caps_end + 1.2)}]
        riser vbf decap_b lower decap_a lower "" [expr {$sign * ($caps_end + 1.2)}]
    }
    place_amplifier [expr {$outer_column_x + 3.4}]
    draw_tracks
}

# Ports of a placed cell on m3, read back from its saved view: net, x and y in microns
proc cell_ports {cell} {
    set scale 0.01
    set ports {}
    set file [open $cell.mag]
    set lines [split [read $file] \n]
    close $file
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        }
        if {[regexp {^rlabel metal3 (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $line -> x y net] \
                && [string match port* $next]} {
            lappend ports $net [expr {$x * $scale}] [expr {$y * $scale}]
        }
    }
    return $ports
}

proc place_amplifier {vss_x} {
    global bank_top bank_tracks track_pitch amplifier_nets per_um

    set if_bottom [expr {[dict get $bank_top top upper] + 1.5}]
    dict set bank_top interface upper \
        [expr {$if_bottom + ([llength [dict get $bank_tracks interface upper]] - 1) * $track_pitch}]
    set ports [lmap {net x y} [cell_ports ota] {list $net [expr {-$x}] $y}]
    set ports [concat {*}$ports]
    set y_pins [tcl::mathfunc::min {*}[lmap {net x y} $ports {set y}]]
    set y_shift [expr {[dict get $bank_top interface upper] + 1.5 - $y_pins}]
    box values 0 0 0 0
    getcell ota h child 0 0 parent 0 [um $y_shift]
    identify xota

    # riser columns beyond everything, the amplifier included
    select top cell
    lassign [lmap value [box values] {expr {$value / double($per_um)}}] x_min - x_max
    set left [expr {$x_min - 1.5}]
    set right [expr {$x_max + 1.5}]

    foreach {port x y} $ports {
        if {![dict exists $amplifier_nets $port]} {
            continue
        }
        set net [dict get $amplifier_nets $port]
        set y_track [tap interface upper $net "" $x]
        rect m3 [expr {$x - 0.3}] [expr {$y_track - 0.3}] [expr {$x + 0.3}] [expr {$y + $y_shift}]
        cut via2 $x $y_track 0.3
    }

    # inputs straight down to the summing-node tracks of the top bank, vbin and vss across
    foreach {port suffix} {inp n inn p} {
        lassign [lrange $ports [expr {[lsearch -exact $ports $port] + 1}] end] x y
        set y_track [tap top upper x $suffix $x]
        rect m3 [expr {$x - 0.3}] [expr {$y_track - 0.3}] [expr {$x + 0.3}] [expr {$y + $y_shift}]
        cut via2 $x $y_track 0.3
    }
    riser vbin top upper interface upper "" -1.0 0.4
    riser vss top upper interface upper "" [expr {-$vss_x}]

    # outputs, CMFB and supply from the bottom banks, outside everything else
    foreach {net bank bus} {op bottom upper vdd bottom upper ctrl cmfb upper vbcm cmfb lower
            ps cmfb lower pa cmfb lower} {
        riser $net $bank $bus interface upper "" $left
        set left [expr {$left - 1.2}]
    }

    # ctrl crosses the bottom-plate spines of both sides alike, vbf beside it all the way
    set taps [dict get $::track_taps {cmfb upper ctrl ctrl {}}]
    set reach [tcl::mathfunc::min {*}$taps]
    tap cmfb upper ctrl "" [expr {-$reach}]
    foreach x [list $reach [expr {-$reach}]] {
        tap cmfb upper vbf "" $x
    }
    riser on bottom upper interface upper "" $right

    # pseb has no load in mdac1, so its pin stands alone
    set y [expr {[dict get $bank_top interface upper] + 0.9}]
    rect m2 [expr {$left - 1.0}] [expr {$y - 0.15}] [expr {$left - 0.4}] [expr {$y + 0.15}]
    pin m2 [expr {$left - 0.7}] $y pseb
}

# CAPACITOR ARRAY
make_unit
make_devices
load mdac1 -force
measure_grid
set core_rows [expr {[main_rows] + 2}]
set place [core_assignment]
set dummies 0
foreach {sign suffix} {-1 p 1 n} {
    set count [draw_side $sign $suffix $place]
    foreach {group expected} $unit_count {
        set drawn [expr {[dict exists $count $group] ? [dict get $count $group] : 0}]
        if {$drawn != $expected} {
            error "side $suffix: $drawn units of $group, expected $expected"
        }
    }
    incr dummies [dict get $count d]
}

# SWITCHES, CMFB AND AMPLIFIER
set track_taps [dict create]
set bank_top [dict create]
draw_banks

# CHECKS AND OUTPUT
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "mdac1 DRC errors: $errors"
foreach {why boxes} [drc listall why] {
    puts "DRC [llength $boxes] x $why, first at [lmap v [lrange [lindex $boxes 0] 0 1] {expr {$v / $per_um}}] um"
}
puts "mdac1 dummy units: $dummies"
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "mdac1 size: %.1f x %.1f um" [expr {($x2 - $x1) / double($per_um)}] [expr {($y2 - $y1) / double($per_um)}]]
writeall force mdac1 $unit_cell
gds write mdac1.gds
quit -noprompt
