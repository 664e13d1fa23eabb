# Parallel devices of an extracted cell as one instance each:
#   tclsh tools/merge_fingers.tcl EXTRACTED.spice MERGED.spice
#
# Magic writes each drawn finger of a MOSFET and each unit of a MIM array as an instance of its
# own, and ngspice evaluates them one by one. Fingers of one model, width and length with the
# same gate, bulk, and drain and source in either order, and MIM units of one size between the
# same plates, are written as one instance with m = N, which ngspice multiplies, and mult = N,
# with which the kit scales mismatch as for N separate devices. A finger whose drain and source
# are swapped brings its areas swapped. Junction areas and perimeters are averaged, so the
# junctions' sums are those drawn. A merged instance stands where its first finger stood; a lone device and
# every other line pass unchanged.
source [file join [file dirname [info script]] records.tcl]

namespace eval merge {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# A SPICE number with an optional scale suffix
proc merge::number {text where} {
    variable scales
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} \
            $text -> mantissa suffix]} {
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
        return [expr {$mantissa * $scale}]
    }
    error "$where: '$text' is not a number"
}

# name=value pairs after the model, as a dict of numbers; each name in wanted must be there and
# no other may be
proc merge::parameters {fields wanted where} {
    set values [dict create]
    foreach field $fields {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $field -> name text]} {
            error "$where: '$field' is not a parameter"
        }
        set name [string tolower $name]
        if {$name ni $wanted} {
            error "$where: parameter $name is not one that a drawn device carries"
        }
        dict set values $name [merge::number $text "$where, $name"]
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "$where: no $name"
        }
    }
    return $values
}

# Returns the merged lines of a netlist given as a list of lines.
proc merge::netlist {lines} {
    set out {}
    set groups [dict create]
    set number 0
    set continued [lsearch -glob $lines +*]
    if {$continued >= 0} {
        error "line [expr {$continued + 1}]: continuation lines are not read"
    }
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {![string match x* $first]} {
            lappend out [list line $line]
            continue
        }
        set where "line $number ([lindex $fields 0])"
        if {[llength $fields] >= 6 && [regexp {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]} {
            lassign $fields name d g s b model
            set values [merge::parameters [lrange $fields 6 end] {ad as pd ps w l} $where]
            set size [format "%.6g %.6g" [dict get $values w] [dict get $values l]]
            set ends [lsort [list $d $s]]
            set key [list mos $model $size $g $b $ends]
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create name $name nodes [list $d $g $s $b] model $model line $line \
                    w [dict get $values w] l [dict get $values l] count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
                lappend out [list group $key]
            }
            set group [dict get $groups $key]
            # a finger drawn the other way round brings its drain's areas to the source side
            if {$d ne [lindex [dict get $group nodes] 0]} {
                set values [dict merge $values [dict create ad [dict get $values as] as [dict get $values ad] \
                    pd [dict get $values ps] ps [dict get $values pd]]]
            }
            # BSIM4 takes a perimeter less the gate edge and never below zero, so a perimeter
            # shorter than the width counts as the width
            foreach name {pd ps} {
                dict set values $name [expr {max([dict get $values $name], [dict get $values w])}]
            }
            foreach name {ad as pd ps} {
                dict set group $name [expr {[dict get $group $name] + [dict get $values $name]}]
            }
            dict incr group count
            dict set groups $key $group
        } elseif {[llength $fields] >= 4 && [regexp {^sky130_fd_pr__cap_mim_m[34]_[12]$} [lindex $fields 3]]} {
            lassign $fields name top bottom model
            set values [merge::parameters [lrange $fields 4 end] {l w} $where]
            set key [list mim $model [format "%.6g %.6g" [dict get $values w] [dict get $values l]] $top $bottom]
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create name $name nodes [list $top $bottom] model $model line $line \
                    w [dict get $values w] l [dict get $values l] count 0]
                lappend out [list group $key]
            }
            dict set groups $key count [expr {[dict get $groups $key count] + 1}]
        } else {
            lappend out [list line $line]
        }
    }

    set lines {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        set group [dict get $groups $value]
        set count [dict get $group count]
        if {$count == 1} {
            lappend lines [dict get $group line]
            continue
        }
        set text [concat [dict get $group name] [dict get $group nodes] [dict get $group model]]
        if {[lindex $value 0] eq "mos"} {
            foreach name {ad pd as ps} {
                lappend text [format "%s=%.6g" $name [expr {[dict get $group $name] / $count}]]
            }
        }
        lappend text [format "w=%.6g" [dict get $group w]] [format "l=%.6g" [dict get $group l]] \
            "m=$count" "mult=$count"
        lappend lines [join $text " "]
    }
    return $lines
}

# MAIN, when run as a command rather than sourced
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    records::main {
        if {[llength $argv] != 2} {
            error "usage: tclsh tools/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
        }
        lassign $argv input output
        set lines [records::read_lines $input]
        if {[lsearch -regexp $lines {^\.subckt\s}] < 0} {
            error "$input: no subcircuit"
        }
        set merged [merge::netlist $lines]
        set channel [open $output w]
        puts -nonewline $channel [join $merged \n]
        close $channel
        set before [llength [lsearch -all -regexp $lines {^[Xx]}]]
        set after [llength [lsearch -all -regexp $merged {^[Xx]}]]
        puts "$input: $before device instances written as $after in $output"
    }
}
