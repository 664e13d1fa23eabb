namespace eval kitcells {}

proc kitcells::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# Definitions of the standard cells that the text instantiates and does not define, read from
# the kit's library. signoff supplies only the cells that its listed cells use, so a command
# bench that includes a level above them (the flash) adds the rest itself.
proc kitcells::missing {text {library ""}} {
    if {$library eq ""} {
        set library [kitcells::library]
    }
    set used [lsort -unique [regexp -all -inline -nocase {sky130_fd_sc_hd__[a-z0-9_]+} $text]]
    set defined [regexp -all -inline -nocase -line {^\s*\.subckt\s+(sky130_fd_sc_hd__[a-z0-9_]+)} $text]
    set defined [lmap {whole name} $defined {string tolower $name}]
    set wanted [lmap name $used {
        if {[string tolower $name] in $defined} continue
        string tolower $name
    }]
    if {[llength $wanted] == 0} {
        return ""
    }
    set channel [open $library]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set keep 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {[string tolower $name] in $wanted}]
            if {$keep} {
                set wanted [lsearch -all -inline -not -exact $wanted [string tolower $name]]
            }
        }
        if {$keep} {
            lappend result $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set keep 0
            }
        }
    }
    if {[llength $wanted] > 0} {
        error "the kit's library has no [join $wanted {, }]"
    }
    return [join $result \n]
}
