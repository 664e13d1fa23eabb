# Runs a bench deck whose probes are named by schematic path, on whatever netlist signoff
# supplies for the corner (a cell's schematic, or its flat extraction once it is drawn).
#
#   tclsh tools/deck_bench.tcl DECK [POST]
#
# The deck is a plain ngspice deck. Its .include $ROOT/... files are read in, and two kinds of
# marks are replaced:
#   [[net xs1.xmdac.xota.o1p]]   the net's ngspice name
#   [[dev xs1.xmdac.xota.xmopp]] the ngspice names of the device, one a drawn finger, for
#                                 foreach loops over @{$d}[id] and the like
# The run deck is the deck's title, signoff's header and netlist, then the body. ngspice's output
# is printed, so its figures reach signoff; an error line from ngspice or from the deck fails
# the run. POST, a Tcl script of the project, then runs in the run folder and prints its figures.
source [file join [file dirname [info script]] decks.tcl]

records::main {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: tclsh tools/deck_bench.tcl DECK \[POST\]"
    }
    lassign $argv deck_path post
    set folder [file normalize [records::run_folder]]
    lassign [records::signoff_files] header netlist

    set run [deck::prepare $deck_path $folder $header $netlist]

    cd $folder
    set status [catch {exec ngspice -b $run 2>@1} output]
    set channel [open [file join $folder ngspice.log] w]
    puts $channel $output
    close $channel
    puts $output
    set failures [deck::failures $output]
    if {[llength $failures] > 0} {
        error "the run failed: [join [lrange $failures 0 4] {; }]"
    }
    if {$status} {
        error "ngspice stopped: [lindex [split [string trim $output] \n] end]"
    }
    if {$post ne ""} {
        set ::env(SIGNOFF_DIR) $folder
        puts [exec tclsh [file join $deck::root $post] 2>@1]
    }
}
