# Run from build/layout after make netlist: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ota.tcl
source [file join [file dirname [info script]] rows.tcl]

set netlist ../xschem/mdac1.spice
set scale 1             ;# k of the mdac1 amplifier
set track_pitch 0.7
set pins_on_tracks 0

# ROWS
# Rows from top to bottom, each with its devices on the axis and its mirrored pairs (the p
# member left). The names are the schematic's without the leading X, pairs without P or N.
# MI is the input pair, drawn as single fingers interleaved A B B A with a dummy at each end.
# The input row comes last, next to the summing nodes below the cell.
set rows {
    bias_p {MBP MB7 MB3 MPR MRT MRCD MRCM MROP MPRR MDP MDPR} {}
    main_p {MCD MT MCM} {MOP}
    main_n {MEQ MCC MRN MRON MRCC} {MSB MSR MSA MNC MON MNS}
    bias_n {MB0C MB0 MB1 MB5 MB6 MB2 MB2R MRNC MRNS MGD MDX MDR R0 RCSR RCS} {}
    comp {} {CC}
    shift {CRM} {CL}
    input {MBPC MXD MI MGC MRI MRPC} {MPC}
}

# NETLIST
# Instance name, nets, model and evaluated sizes of each device of the amplifier subcircuit
proc read_amplifier {path} {
    global scale
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set inside 0
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt ota } $line]} {
            set inside 1
            set ::port_nets [lsearch -all -inline -not [lrange $line 2 end] *=*]
            continue
        }
        if {!$inside || ![regexp {^[Xx]} $line]} {
            if {$inside && [regexp {^\.ends} $line]} {
                break
            }
            continue
        }
        set name [string range [lindex $line 0] 1 end]
        regexp {^\S+\s+(.*?)\s+(sky130_fd_pr__\S+)(.*)$} $line -> nets model rest
        set sizes [dict create m 1 nf 1]
        foreach {- key value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $rest] {
            set key [string tolower $key]
            if {$key in {w l nf m}} {
                regsub -all {\mk\M} [string trim $value '] $scale value
                dict set sizes $key [expr $value]
            }
        }
        lappend devices $name [dict create nets $nets model $model sizes $sizes]
    }
    if {$devices eq ""} {
        error "no ota subcircuit in $path"
    }
    return $devices
}

# Kit generator and parameters of one device, and its type name
proc device_spec {model sizes} {
    regsub {^sky130_fd_pr__} $model {} model
    dict with sizes {
        if {[string match cap* $model]} {
            return [list c $model [list w $w l $l nx 1 ny 1]]
        }
        if {[string match res_high_po* $model]} {
            return [list r res_high_po_0p35 [list l $l]]
        }
        return [list [string index $model 0] $model [list w [expr {double($w) / int($nf)}] l $l nf [expr {int($nf)}]]]
    }
}

# Finger order of the input pair: A B B A over one half, mirrored with A and B swapped over the
# other, and a dummy at each end
proc interleave {count} {
    set half {}
    for {set k 0} {$k < $count} {incr k} {
        lappend half [expr {$k % 4 in {0 3} ? "A" : "B"}]
    }
    return [concat D $half [lmap finger [lreverse $half] {expr {$finger eq "A" ? "B" : "A"}}] D]
}

# The input pair as single fingers; a dummy finger has every terminal on the common source.
proc input_fingers {} {
    global devices input_order
    set list {}
    set count 0
    foreach member {MIP MIN} {
        dict set devices $member placed 1
        lassign [device_spec [dict get $devices $member model] [dict get $devices $member sizes]] \
            family generator parameters
        set fingers [dict get $parameters nf]
        dict set parameters nf 1
        set type [type_of [list $family $generator $parameters]]
        dict set finger [string index $member end] [concat $type [dict get $devices $member nets]]
    }
    set input_order [interleave $fingers]
    foreach side $input_order {
        if {$side eq "D"} {
            lassign [dict get $finger P] type drain gate source bulk
            set entry [list MID[incr count] $type [list $source $source] $source $bulk]
        } else {
            lassign [dict get $finger [expr {$side eq "A" ? "P" : "N"}]] type drain gate source bulk
            set entry [list MI${side}[incr count] $type [list $source $drain] $gate $bulk]
        }
        lappend list {*}[lrange $entry 0 3]
        if {[lindex $entry 4] ne "vdd"} {
            dict set ::device_bulk [lindex $entry 0] [lindex $entry 4]
        }
    }
    return $list
}

# Device list of one row half in the form of rows.tcl, with m copies of each
proc row_devices {names suffix} {
    global devices device_types spec_types device_bulk
    set list {}
    foreach base $names {
        if {$base eq "MI"} {
            lappend list {*}[input_fingers]
            continue
        }
        set name $base$suffix
        if {![dict exists $devices $name]} {
            error "no device $name in the amplifier netlist"
        }
        dict set devices $name placed 1
        set device [dict get $devices $name]
        lassign [device_spec [dict get $device model] [dict get $device sizes]] family generator parameters
        # Below L = 0.5 um the generator puts every other gate contact above the channel, in
        # the way of the drain wires, so such a device is drawn as single fingers.
        set copies [expr {int([dict get $device sizes m])}]
        if {$family in {n p} && [dict get $parameters l] < 0.5 && [dict get $parameters nf] > 1} {
            set copies [expr {$copies * [dict get $parameters nf]}]
            dict set parameters nf 1
            dict set device sizes nf 1
        }
        set type [type_of [list $family $generator $parameters]]
        set nets [dict get $device nets]
        for {set copy 1} {$copy <= $copies} {incr copy} {
            set label [expr {$copies > 1 ? "${base}_$copy" : $base}]
            switch $family {
                c {lappend list $label $type [lindex $nets 0] [lindex $nets 1]}
                r {lappend list $label $type [list [lindex $nets 0]] [lindex $nets 1]}
                default {
                    lassign $nets drain gate source bulk
                    set stripes {}
                    for {set f 0} {$f <= int([dict get $device sizes nf])} {incr f} {
                        lappend stripes [expr {$f % 2 ? $drain : $source}]
                    }
                    lappend list $label $type $stripes $gate
                    if {$bulk ne [expr {$family eq "p" ? "vdd" : "vss"}]} {
                        dict set device_bulk $label$suffix $bulk
                    }
                }
            }
        }
    }
    return $list
}

proc type_of {spec} {
    global device_types spec_types
    if {![dict exists $spec_types $spec]} {
        set type [lindex $spec 0][dict size $spec_types]
        dict set spec_types $spec $type
        dict set device_types $type [lrange $spec 1 2]
    }
    return [dict get $spec_types $spec]
}

# Tracks of a bank: diffusion, top-plate and bulk nets above, gate and bottom-plate nets below
proc bank_nets {device_lists} {
    global device_bulk
    set upper {}
    set lower {}
    foreach {list suffix} $device_lists {
        foreach {label type nets gate} $list {
            set label $label$suffix
            foreach net $nets {
                lappend upper $net
            }
            lappend lower $gate
            if {[family $type] ni {c r}} {
                lappend upper [expr {[dict exists $device_bulk $label] ? [dict get $device_bulk $label] \
                    : ([family $type] eq "p" ? "vdd" : "vss")}]
            } elseif {[family $type] eq "r"} {
                lappend upper vss
            }
        }
    }
    return [dict create upper [lsort -unique $upper] lower [lsort -unique $lower]]
}

# m3 riser joining every track of a net at x. A port's riser runs on to y_pin, where mdac1
# picks it up.
proc join_tracks {net x y_pin {pinned 1}} {
    global track_taps port_nets
    set ys {}
    dict for {key taps} $track_taps {
        lassign $key bank bus name
        if {$name eq $net} {
            lappend ys $bank $bus
        }
    }
    if {[llength $ys] < 4 && $net ni $port_nets} {
        return 0
    }
    set ys [lmap {bank bus} $ys {tap $bank $bus $net "" $x}]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {$net in $port_nets} {
        set y1 $y_pin
        if {$pinned} {
            pin m3 $x $y_pin $net
        }
    }
    rect m3 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    foreach y $ys {
        cut via2 $x $y 0.3
    }
    return 1
}

# AMPLIFIER
load ota_scratch -force
measure_grid
set devices [read_amplifier $netlist]
set device_types [dict create]
set spec_types [dict create]
set device_bulk [dict create]
set side_nets {}
set side_renames {}

set bank_rows {}
foreach {bank centre pairs} $rows {
    set p_side [row_devices $pairs P]
    set n_side [row_devices $pairs N]
    dict set bank_rows $bank [list [row_devices $centre ""] $p_side $n_side]
}
dict for {name device} $devices {
    if {![dict exists $device placed]} {
        error "device $name of the amplifier is not placed"
    }
}
make_devices
load ota -force
measure_grid

set track_taps [dict create]
set bank_top [dict create]
set bank_tracks [dict create]
set upper_top 0.0
dict for {bank lists} $bank_rows {
    lassign $lists centre p_side n_side
    dict set bank_tracks $bank [bank_nets [list $centre "" $p_side P $n_side N]]
    set clearance [expr {[string match *c* [lmap {label type nets gate} [concat $centre $p_side] {family $type}]] ? 2.0 : 1.2}]
    set row_top [stack_bank $bank $upper_top [list $centre [concat $p_side $n_side]] $clearance]
    set half [expr {[lindex [row_size $centre] 0] / 2.0}]
    if {$centre ne ""} {
        place_row $bank $centre [expr {-$half}] 0 "" $row_top
    }
    if {$p_side ne ""} {
        place_row $bank $p_side [expr {$half + 3.0}] -1 "" $row_top
        place_row $bank $n_side [expr {$half + 3.0}] 1 "" $row_top
    }
    set upper_top [expr {[bus_bottom $bank lower] - 2.0}]
}

# RISERS
# Each net on more than one track, and each port, gets one m3 riser in a field beside the rows.
# The nets of the two halves take mirrored places in the left and right fields, each field
# closed by a vss riser, and the shared nets stand outside the left one, so that both halves
# see the same neighbours.
select top cell
lassign [lmap value [box values] {expr {$value / double($per_um)}}] x_min y_min x_max
set y_pin [expr {$y_min - 1.0}]
set nets [lsort -unique [lmap key [dict keys $track_taps] {lindex $key 2}]]
set left [expr {$x_min - 1.5}]
set right [expr {$x_max + 1.5}]
set partner [dict create]
foreach {bank centre pairs} $rows {
    foreach base [concat $pairs MI] {
        foreach p_net [dict get $devices ${base}P nets] n_net [dict get $devices ${base}N nets] {
            if {$p_net ne $n_net} {
                dict set partner $p_net $n_net
            }
        }
    }
}
# The inputs leave straight down from the input row, near the axis, clear of the gate vias.
foreach net {inp inn} sign {-1 1} {
    set taps [concat {*}[dict values [dict filter $track_taps key [list * * $net *]]]]
    set x [expr {$sign * 4.6}]
    while {[llength [lmap tap $taps {expr {abs($tap - $x) < 0.6 ? 1 : [continue]}}]]} {
        set x [expr {$x + $sign * 0.2}]
    }
    join_tracks $net $x $y_pin
    set nets [lsearch -all -inline -not -exact $nets $net]
}
foreach p_net [lsort [dict keys $partner]] {
    if {$p_net ni $nets} {
        continue
    }
    join_tracks $p_net $left $y_pin
    join_tracks [dict get $partner $p_net] $right $y_pin
    set left [expr {$left - 1.0}]
    set right [expr {$right + 1.0}]
}
join_tracks vss $left $y_pin
join_tracks vss $right $y_pin 0
set left [expr {$left - 1.0}]
foreach net $nets {
    if {$net ni [concat vss [dict keys $partner] [dict values $partner]]} {
        if {[join_tracks $net $left $y_pin]} {
            set left [expr {$left - 1.0}]
        }
    }
}

# shared tracks reach as far right as left
dict for {key taps} $track_taps {
    lassign $key bank bus net
    if {$net ni [concat [dict keys $partner] [dict values $partner]]} {
        tap $bank $bus $net "" [expr {-[tcl::mathfunc::min {*}$taps]}]
    }
}
draw_tracks

# CHECKS AND OUTPUT
select top cell
drc check
drc catchup
puts "ota DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC [llength $boxes] x $why, first at [lmap v [lrange [lindex $boxes 0] 0 1] {expr {$v / $per_um}}] um"
}
select top cell
lassign [box values] x1 y1 x2 y2
puts "ota dummy fingers: [llength [lsearch -all $input_order D]]"
puts [format "ota size: %.1f x %.1f um" [expr {($x2 - $x1) / double($per_um)}] [expr {($y2 - $y1) / double($per_um)}]]
writeall force ota
gds write ota.gds
quit -noprompt
