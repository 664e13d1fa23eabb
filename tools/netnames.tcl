# Device and net names of a cell as the simulated netlist calls them.
#
# A bench names what it probes by its schematic path: xs1.xmdac.xota.xmopp for a device,
# xs1.xmdac.xota.o1p for a net. Where the cell is simulated from its schematic, that path is
# the ngspice name. Where it is simulated from signoff's flat extraction, the cell's subcircuit
# holds kit devices numbered anew and nets named as in the schematic with '_' for each level
# (xota_o1p). A device is then found by its model, its length and the nets on its gate, bulk,
# drain and source, and may come back as several drawn fingers.
namespace eval netnames {}

# SPICE TEXT
# Lines in lower case with continuations joined; comments and control sections dropped.
proc netnames::lines {text} {
    set result {}
    set control 0
    foreach raw [split [string tolower $text] \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string match .control* $line]} {
            set control 1
            continue
        }
        if {[string match .endc* $line]} {
            set control 0
            continue
        }
        if {$control} {
            continue
        }
        regsub {\s;.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "a continuation line comes before any line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    return $result
}

# Tokens of a line; quoted and braced expressions become one token, 'key = value' one too.
proc netnames::tokens {line} {
    regsub -all {'[^']*'} $line {'e'} line
    regsub -all {\{[^\}]*\}} $line {'e'} line
    regsub -all {\s*=\s*} $line {=} line
    return [regexp -all -inline {\S+} $line]
}

# Reads SPICE text into a dict from subcircuit name to {ports {..} elements {..} nodes {..}}.
# The text outside any subcircuit is the subcircuit "". Each element is {name model nodes
# params}; an element that is no x line has no model, and its nodes are its first two.
proc netnames::parse {text} {
    set cells [dict create "" {ports {} elements {} nodes {}}]
    set current ""
    set stack {}
    foreach line [netnames::lines $text] {
        set tokens [netnames::tokens $line]
        set first [lindex $tokens 0]
        if {$first eq ".subckt"} {
            if {[llength $tokens] < 2} {
                error "a .subckt line names no subcircuit: $line"
            }
            lappend stack $current
            set current [lindex $tokens 1]
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string first = $token] >= 0} {
                    break
                }
                lappend ports $token
            }
            dict set cells $current [dict create ports $ports elements {} nodes $ports]
            continue
        }
        if {$first eq ".ends"} {
            if {[llength $stack] == 0} {
                error "an .ends line closes no subcircuit"
            }
            set current [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        set params [dict create]
        set positional {}
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                dict set params $key $value
            } else {
                lappend positional $token
            }
        }
        if {[string index $first 0] eq "x"} {
            if {[llength $positional] < 2} {
                error "an instance has no nodes or no model: $line"
            }
            set model [lindex $positional end]
            set nodes [lrange $positional 0 end-1]
        } else {
            set model ""
            set nodes [lrange $positional 0 1]
        }
        lappend found_elements($current) [list $first $model $nodes $params]
        lappend found_nodes($current) {*}$nodes
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    dict for {name cell} $cells {
        if {[info exists found_elements($name)]} {
            dict set cells $name elements $found_elements($name)
            dict set cells $name nodes [lsort -unique [concat [dict get $cell nodes] $found_nodes($name)]]
        }
    }
    return $cells
}

proc netnames::element {cells cell name} {
    foreach element [dict get $cells $cell elements] {
        if {[lindex $element 0] eq $name} {
            return $element
        }
    }
    return ""
}

# Follows the instances of a dotted path from the top as far as they are subcircuits.
# Returns {cell prefix rest}: the subcircuit reached, the instances passed and what is left.
proc netnames::walk {cells path} {
    set parts [split [string tolower $path] .]
    set cell ""
    set prefix {}
    while {[llength $parts] > 0} {
        set element [netnames::element $cells $cell [lindex $parts 0]]
        if {$element eq "" || ![dict exists $cells [lindex $element 1]]} {
            break
        }
        lappend prefix [lindex $parts 0]
        set cell [lindex $element 1]
        set parts [lrange $parts 1 end]
    }
    return [list $cell $prefix $parts]
}

# SCHEMATIC, FLATTENED AS THE EXTRACTION NAMES IT
# Each device of a schematic subcircuit with its dotted path, model, length and nodes as
# flat names: the cell's own nets keep their names, a net n inside instance x1 is x1_n.
proc netnames::flatten {cells cell {map {}} {path {}} {flat {}}} {
    set devices {}
    foreach element [dict get $cells $cell elements] {
        lassign $element name model nodes params
        if {$model eq ""} {
            continue
        }
        set mapped [lmap node $nodes {netnames::flat_node $map $flat $node}]
        if {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "instance $name of $model has [llength $nodes] nodes for [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $mapped {
                dict set inner $port $node
            }
            lappend devices {*}[netnames::flatten $cells $model $inner \
                [concat $path [list $name]] "$flat${name}_"]
        } else {
            set length [expr {[dict exists $params l] ? [dict get $params l] : ""}]
            lappend devices [list [join [concat $path [list $name]] .] $model $length $mapped]
        }
    }
    return $devices
}

proc netnames::flat_node {map flat node} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$flat eq "" || $node in {0 gnd}} {
        return $node
    }
    return "$flat$node"
}

# The flat name of a net given by its dotted path inside a schematic subcircuit.
proc netnames::flat_net {cells cell parts} {
    set map {}
    set flat ""
    while {[llength $parts] > 1} {
        set element [netnames::element $cells $cell [lindex $parts 0]]
        if {$element eq "" || ![dict exists $cells [lindex $element 1]]} {
            error "no instance [lindex $parts 0] in the schematic of $cell"
        }
        lassign $element name model nodes
        set inner [dict create]
        foreach port [dict get $cells $model ports] node $nodes {
            dict set inner $port [netnames::flat_node $map $flat $node]
        }
        set map $inner
        set flat "$flat${name}_"
        set cell $model
        set parts [lrange $parts 1 end]
    }
    set net [lindex $parts 0]
    if {$net ni [dict get $cells $cell nodes]} {
        error "no net $net in the schematic of $cell"
    }
    return [netnames::flat_node $map $flat $net]
}

proc netnames::same_length {a b} {
    if {$a eq "" || $b eq ""} {
        return 1
    }
    if {![string is double -strict $a] || ![string is double -strict $b]} {
        return 1
    }
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
}

# Two MOS devices are alike when model, length, gate and bulk agree and drain and source
# agree in either order.
proc netnames::alike {model length nodes other_model other_length other_nodes} {
    if {$model ne $other_model || [llength $nodes] != 4 || [llength $other_nodes] != 4} {
        return 0
    }
    if {![netnames::same_length $length $other_length]} {
        return 0
    }
    lassign $nodes d g s b
    lassign $other_nodes od og os ob
    if {$g ne $og || $b ne $ob} {
        return 0
    }
    return [expr {($d eq $od && $s eq $os) || ($d eq $os && $s eq $od)}]
}

# RESOLUTION
# The ngspice names (m.path.mMODEL) of the device at a dotted path, one a finger. schematic is
# a command that returns the parsed schematic netlist of a cell.
proc netnames::device {cells path schematic} {
    lassign [netnames::walk $cells $path] cell prefix rest
    if {[llength $rest] == 0} {
        error "$path is a subcircuit instance, not a device"
    }
    if {[llength $rest] == 1} {
        set element [netnames::element $cells $cell [lindex $rest 0]]
        if {$element ne "" && [lindex $element 1] ne ""} {
            set model [lindex $element 1]
            return [list "m.[join [concat $prefix $rest] .].m$model"]
        }
    }
    if {$cell eq ""} {
        error "$path: no such instance in the netlist"
    }
    # The cell is simulated flat: find the schematic device, then its drawn fingers.
    set drawn [{*}$schematic $cell]
    if {![dict exists $drawn $cell]} {
        error "$path: the schematic has no subcircuit $cell"
    }
    set devices [netnames::flatten $drawn $cell]
    set wanted [join $rest .]
    set found {}
    foreach device $devices {
        if {[lindex $device 0] eq $wanted} {
            set found $device
        }
    }
    if {$found eq ""} {
        error "$path: no device $wanted in the schematic of $cell"
    }
    lassign $found - model length nodes
    if {[llength $nodes] != 4} {
        error "$path: $model is not a four-terminal device"
    }
    set twins {}
    foreach device $devices {
        lassign $device other other_model other_length other_nodes
        if {$other ne $wanted && [netnames::alike $model $length $nodes $other_model $other_length $other_nodes]} {
            lappend twins $other
        }
    }
    if {[llength $twins] > 0} {
        error "$path: [join $twins {, }] in the schematic of $cell has the same model, length and nets, so the extraction can't tell them apart"
    }
    set names {}
    foreach element [dict get $cells $cell elements] {
        lassign $element name other_model other_nodes params
        set other_length [expr {[dict exists $params l] ? [dict get $params l] : ""}]
        if {[netnames::alike $model $length $nodes $other_model $other_length $other_nodes]} {
            lappend names "m.[join [concat $prefix [list $name]] .].m$model"
        }
    }
    if {[llength $names] == 0} {
        error "$path: no device of $cell's netlist has model $model, length $length and nets [join $nodes { }]"
    }
    return $names
}

# The ngspice name of the net at a dotted path.
proc netnames::net {cells path schematic} {
    lassign [netnames::walk $cells $path] cell prefix rest
    if {[llength $rest] == 0} {
        error "$path is a subcircuit instance, not a net"
    }
    if {[llength $rest] == 1 && [lindex $rest 0] in [dict get $cells $cell nodes]} {
        return [join [concat $prefix $rest] .]
    }
    if {$cell eq "" || [llength $rest] == 1} {
        error "$path: no such net in the netlist"
    }
    set drawn [{*}$schematic $cell]
    if {![dict exists $drawn $cell]} {
        error "$path: the schematic has no subcircuit $cell"
    }
    set flat [netnames::flat_net $drawn $cell $rest]
    if {$flat ni [dict get $cells $cell nodes]} {
        error "$path: the netlist of $cell has no net $flat"
    }
    return [join [concat $prefix [list $flat]] .]
}
