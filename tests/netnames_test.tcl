source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools netnames.tcl]

set cases [file join $test::root tests cases netnames]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc schematic {cell} {
    return [netnames::parse [slurp [file join $::cases schematics $cell.spice]]]
}

proc twins_schematic {cell} {
    return [netnames::parse [slurp [file join $::cases twins.spice]]]
}

# A top level that holds amp as xdut, over the schematic and over the flat extraction
set top "xdut in out vdd 0 amp\n"
set hierarchical [netnames::parse "$top[slurp [file join $cases schematics amp.spice]]"]
set flat [netnames::parse "$top[slurp [file join $cases extracted.spice]]"]

# SCHEMATIC: the path is the name
test::equal schematic_device [netnames::device $hierarchical xdut.xcore.xm1 schematic] \
    m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8
test::equal schematic_net [netnames::net $hierarchical xdut.xcore.n1 schematic] xdut.xcore.n1
test::equal schematic_top_net [netnames::net $hierarchical xdut.out schematic] xdut.out
test::equal continuation_read [netnames::device $hierarchical xdut.xcore.xm3 schematic] \
    m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8

# EXTRACTION: fingers by model, length and nets; drain and source in either order
test::equal flat_two_fingers [netnames::device $flat xdut.xcore.xm1 schematic] \
    {m.xdut.x0.msky130_fd_pr__nfet_01v8 m.xdut.x1.msky130_fd_pr__nfet_01v8}
test::equal flat_port_nets [netnames::device $flat xdut.xcore.xm2 schematic] \
    m.xdut.x2.msky130_fd_pr__pfet_01v8
# X3 and X4 differ only in length; xm3 is the 1 um one
test::equal flat_length_tells [netnames::device $flat xdut.xcore.xm3 schematic] \
    m.xdut.x3.msky130_fd_pr__nfet_01v8
test::equal flat_inner_net [netnames::net $flat xdut.xcore.n1 schematic] xdut.xcore_n1
test::equal flat_port_net [netnames::net $flat xdut.xcore.y schematic] xdut.out
test::equal flat_top_net [netnames::net $flat xdut.in schematic] xdut.in

# REFUSALS
test::fails twins_refused {netnames::device $flat xdut.xcore.xm1 twins_schematic} "*can't tell them apart*"
test::fails unknown_device {netnames::device $flat xdut.xcore.xm9 schematic} "*no device xcore.xm9*"
test::fails unknown_net {netnames::net $flat xdut.xcore.n7 schematic} "*no net n7*"
test::fails unknown_instance {netnames::device $flat xnone.xm1 schematic} "*no such instance*"
test::fails instance_not_device {netnames::device $hierarchical xdut.xcore schematic} "*not a device*"
test::fails unclosed_subckt {netnames::parse [slurp [file join $cases unclosed.spice]]} "*no .ends*"
test::fails early_continuation {netnames::parse "+ w=2\nx1 a b c d model\n"} "*continuation*"
# the extraction lost a finger's gate: nothing matches
set broken [netnames::parse "$top[string map {{X0 xcore_n1 in} {X0 xcore_n1 in2} {X1 vss in} {X1 vss in2}} \
    [slurp [file join $cases extracted.spice]]]"]
test::fails no_drawn_device {netnames::device $broken xdut.xcore.xm1 schematic} "*no device of amp's netlist*"

# THE RUNNER: a deck with marks on the flat extraction, read by ngspice
proc run_deck {deck netlist {schematics ""}} {
    if {$schematics eq ""} {
        set schematics [file join $::cases schematics]
    }
    set folder [file join [exec mktemp -d] run]
    file mkdir $folder
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $::cases header.spice]
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SCHEMATIC_DIR) $schematics
    set status [catch {exec tclsh [file join $test::root tools deck_bench.tcl] \
        [file join tests cases netnames $deck] 2>@1} output]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SCHEMATIC_DIR} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return [list $status $output]
}

lassign [run_deck deck.sp [file join $cases extracted.spice]] status output
test::equal runner_exit $status 0
if {[regexp {mid_v = (\S+)} $output -> mid]} {
    # R1 of 1 kilohm from 1 V into the two fingers of 1 kilohm each: 1/3 V
    test::near runner_net_voltage $mid 0.333333 1e-4
} else {
    test::report runner_net_voltage 0 "no mid_v in: [string range $output 0 400]"
}
test::equal runner_fingers [llength [regexp -all -inline {finger m\.xdut\.x[01]\.msky130_fd_pr__nfet_01v8} $output]] 2

# the same through a netlist that includes the extraction
lassign [run_deck deck.sp [file join $cases included.spice]] status output
test::report runner_included_netlist [expr {$status == 0 && [regexp {mid_v = 0\.3333} $output]}] \
    "status $status: [string range $output end-300 end]"

lassign [run_deck deck_error.sp [file join $cases extracted.spice]] status output
test::report runner_deck_error [expr {$status != 0 && [string match "*refuses its start*" $output]}] \
    "status $status: [string range $output end-300 end]"
lassign [run_deck deck.sp [file join $cases missing.spice]] status output
test::report runner_missing_netlist [expr {$status != 0 && [string match "*SIGNOFF_NETLIST*" $output]}] \
    "status $status: [string range $output end-300 end]"
lassign [run_deck deck.sp [file join $cases unclosed.spice]] status output
test::report runner_garbled_netlist [expr {$status != 0 && [string match "*no .ends*" $output]}] \
    "status $status: [string range $output end-300 end]"
# the flat cell's schematic netlist is not there
lassign [run_deck deck.sp [file join $cases extracted.spice] [file join $cases nowhere]] status output
test::report runner_missing_schematic [expr {$status != 0 && [string match "*amp.spice: missing*" $output]}] \
    "status $status: [string range $output end-300 end]"

puts "end $test::suite"
