source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools merge_fingers.tcl]

set nfet sky130_fd_pr__nfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1

proc merged {lines} {
    return [merge::netlist $lines]
}

proc field {line name} {
    foreach item [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[regexp "^${name}=(\\S+)$" $item -> value]} {
            return $value
        }
    }
    return ""
}

# Two fingers, the second drawn with drain and source swapped and unequal areas: one
# instance, the second finger's source areas counted on the first one's drain side.
set out [merged [list ".subckt c d g s b" \
    "X1 d g s b $nfet ad=1 pd=3 as=2 ps=4 w=2 l=0.5" \
    "X2 s g d b $nfet ad=5 pd=7 as=6 ps=8 w=2 l=0.5" ".ends c"]]
test::equal swapped_count [llength $out] 3
set line [lindex $out 1]
test::equal swapped_nodes [lrange $line 0 5] [list X1 d g s b $nfet]
test::near swapped_ad [field $line ad] 3.5 1e-9
test::near swapped_as [field $line as] 3.5 1e-9
test::near swapped_pd [field $line pd] 5.5 1e-9
test::near swapped_ps [field $line ps] 5.5 1e-9
test::equal swapped_m [field $line m] 2
test::equal swapped_mult [field $line mult] 2

# Same orientation: plain averages, unequal on the two sides
set line [lindex [merged [list "X1 d g s b $nfet ad=1 pd=3 as=2 ps=4 w=2 l=0.5" \
    "X2 d g s b $nfet ad=5 pd=7 as=10 ps=12 w=2 l=0.5" \
    "X3 d g s b $nfet ad=3 pd=5 as=3 ps=2 w=2 l=0.5"]] 0]
test::near three_ad [field $line ad] 3.0 1e-9
test::near three_as [field $line as] 5.0 1e-9
test::near three_ps [field $line ps] 6.0 1e-9
test::equal three_m [field $line m] 3

# Fingers that differ in length, gate, bulk, width or model stay apart, in order
set out [merged [list "X1 d g s b $nfet ad=1 pd=3 as=2 ps=4 w=2 l=0.5" \
    "X2 d g s b $nfet ad=1 pd=3 as=2 ps=4 w=2 l=1" \
    "X3 d h s b $nfet ad=1 pd=3 as=2 ps=4 w=2 l=0.5" \
    "X4 d g s vss $nfet ad=1 pd=3 as=2 ps=4 w=2 l=0.5" \
    "X5 d g s b $nfet ad=1 pd=3 as=2 ps=4 w=4 l=0.5" \
    "X6 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=2 l=0.5" \
    "X7 d g t b $nfet ad=1 pd=3 as=2 ps=4 w=2 l=0.5"]]
test::equal apart_count [llength $out] 7
test::equal apart_order [lmap line $out {lindex $line 0}] {X1 X2 X3 X4 X5 X6 X7}
test::equal apart_lone_unchanged [lindex $out 1] "X2 d g s b $nfet ad=1 pd=3 as=2 ps=4 w=2 l=1"

# MIM units between the same plates merge; the same plates the other way round do not
set out [merged [list "X1 top bot $mim l=2 w=2" "Cw0 top 0 1.5f" "X2 top bot $mim l=2 w=2" \
    "X3 bot top $mim l=2 w=2" "X4 top bot $mim l=2 w=2" "R1 a b 10"]]
test::equal mim_lines [llength $out] 4
test::equal mim_first [lindex $out 0] "X1 top bot $mim w=2 l=2 m=3 mult=3"
test::equal mim_wire_kept [lindex $out 1] "Cw0 top 0 1.5f"
test::equal mim_reversed_kept [lindex $out 2] "X3 bot top $mim l=2 w=2"
test::equal mim_other_kept [lindex $out 3] "R1 a b 10"

# Scale suffixes are read
set line [lindex [merged [list "X1 d g s b $nfet ad=2.9 pd=20.58 as=206.5 ps=1.47k w=10 l=20" \
    "X2 d g s b $nfet ad=2.9 pd=20.58 as=206.5 ps=1.53k w=10 l=20"]] 0]
test::near suffix_ps [field $line ps] 1500 1e-6

# Garbled or unexpected input fails
test::fails garbled_number {merged [list "X1 d g s b $nfet ad=1x pd=3 as=2 ps=4 w=2 l=0.5"]} "*not a number*"
test::fails missing_width {merged [list "X1 d g s b $nfet ad=1 pd=3 as=2 ps=4 l=0.5"]} "*no w*"
test::fails already_multiplied {merged [list "X1 d g s b $nfet ad=1 pd=3 as=2 ps=4 w=2 l=0.5 m=2"]} "*parameter m *"
test::fails mim_mult {merged [list "X1 top bot $mim l=2 w=2 mult=4"]} "*parameter mult *"
test::fails continuation {merged [list "X1 d g s b $nfet ad=1 pd=3" "+ as=2 ps=4 w=2 l=0.5"]} "*continuation*"
test::fails not_a_parameter {merged [list "X1 d g s b $nfet ad=1 pd=3 as=2 ps=4 w=2 l=0.5 extra"]} "*not a parameter*"

# The command: a missing input, a file with no subcircuit, and a whole run
set folder [test::scratch]
proc run {args} {
    if {[catch {exec tclsh [file join $test::root tools merge_fingers.tcl] {*}$args 2>@1} output]} {
        return [list 1 $output]
    }
    return [list 0 $output]
}
lassign [run [file join $folder none.spice] [file join $folder out.spice]] status output
test::report missing_file [expr {$status == 1 && [string match *missing* $output]}] $output
test::write [file join $folder flat.spice] "X1 d g s b $nfet ad=1 pd=3 as=2 ps=4 w=2 l=0.5\n"
lassign [run [file join $folder flat.spice] [file join $folder out.spice]] status output
test::report no_subcircuit [expr {$status == 1 && [string match "*no subcircuit*" $output]}] $output

# ELECTRICAL CHECK
# The drawn fingers and the tool's merged instance in one ngspice run: the same drain current
# at the operating point and at 1 GHz, where the junction areas carry it. The fingers have
# unequal areas and one is swapped, so an area counted on the wrong side moves the AC current.
set drawn [list ".subckt drawn d g s" \
    "X1 d g s 0 $nfet ad=1 pd=3 as=2 ps=4 w=2 l=0.5" \
    "X2 s g d 0 $nfet ad=5 pd=7 as=0.5 ps=2 w=2 l=0.5" \
    "X3 d g s 0 $nfet ad=0.3 pd=1.5 as=6 ps=9 w=2 l=0.5" \
    "X4 d s $mim l=2 w=2" "X5 d s $mim l=2 w=2" ".ends drawn"]
set merged_lines [merged $drawn]
test::equal electrical_merged_count [llength [lsearch -all -regexp $merged_lines {^X}]] 2
set merged_lines [lreplace $merged_lines 0 0 ".subckt merged d g s"]
set merged_lines [lreplace $merged_lines end end ".ends merged"]
set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set deck [join [list "merged fingers against drawn fingers" \
    ".lib [file join $kit sky130A libs.tech combined sky130.lib.spice] tt" \
    {*}$drawn {*}$merged_lines \
    "vda da 0 dc 1.2 ac 1" "vdb db 0 dc 1.2 ac 1" "vg g 0 0.8" "vs s 0 0.1" \
    "xa da g s drawn" "xb db g s merged" \
    ".control" "op" "print i(vda) i(vdb)" "ac lin 1 1e9 1e9" \
    "print mag(i(vda)) mag(i(vdb))" ".endc" ".end"] \n]
test::write [file join $folder electrical.cir] $deck\n
if {[catch {exec ngspice -b [file join $folder electrical.cir] 2>@1} output]} {
    test::report electrical_run 0 "ngspice failed: [string range $output end-400 end]"
} else {
    set found [regexp -all -inline {i\(vd[ab]\) = (\S+)} $output]
    set mags [regexp -all -inline {mag\(i\(vd[ab]\)\) = (\S+)} $output]
    if {[llength $found] != 4 || [llength $mags] != 4} {
        test::report electrical_run 0 "ngspice printed no currents: [string range $output end-400 end]"
    } else {
        lassign $found - dc_a - dc_b
        lassign $mags - ac_a - ac_b
        test::report electrical_dc [expr {abs($dc_a - $dc_b) <= 1e-6 * abs($dc_a) && abs($dc_a) > 1e-6}] \
            "drawn $dc_a A, merged $dc_b A"
        test::report electrical_ac [expr {abs($ac_a - $ac_b) <= 1e-6 * abs($ac_a) && abs($ac_a) > 1e-6}] \
            "drawn $ac_a A, merged $ac_b A"
    }
}

test::done
