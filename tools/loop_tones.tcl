source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] loop.tcl]

proc megahertz {value} {
    return [format %.6gMeg [expr {$value * 1e-6}]]
}

records::main {
    set name [lindex $argv 0]
    lassign [loop::tone_set $name] window_start window_stop tones
    set bin [expr {1.0 / ($window_stop - $window_start)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]

    puts "* TONES"
    puts "* Written by tools/loop_tones.tcl ($name grid, [format %g [expr {$bin * 1e-6}]] MHz bins); edit the grid there."
    puts "* Each tone starts from zero at its own delay, which sets its phase and spreads the peaks."
    set count [llength $tones]
    set previous_p op
    set previous_n on
    set currents {}
    set k 0
    foreach frequency $tones {
        incr k
        set fraction [expr {fmod($k * $golden, 1.0)}]
        set delay [format %.6g [expr {$loop::tone_start + $fraction / $frequency}]]
        set node_p [expr {$k == $count ? "mp" : "tp$k"}]
        set node_n [expr {$k == $count ? "mn" : "tn$k"}]
        set tone [megahertz $frequency]
        puts "vtp$k $node_p $previous_p sin(0 {avc + avd} $tone $delay)"
        puts "vtn$k $node_n $previous_n sin(0 {avc - avd} $tone $delay)"
        lappend currents "itp$k 0 mp sin(0 {aic + aid} $tone $delay)"
        lappend currents "itn$k 0 mn sin(0 {aic - aid} $tone $delay)"
        set previous_p $node_p
        set previous_n $node_n
    }
    puts [join $currents \n]
    puts ""
    puts ".control"
    puts "set window_start = [format %g $window_start]"
    puts "set window_stop = [format %g $window_stop]"
    puts "echo \"[format %g $window_start] [format %g $window_stop]\" > loop_tones.txt"
    foreach frequency $tones {
        puts "echo \"[format %.6g $frequency]\" >> loop_tones.txt"
    }
    puts ".endc"
}
