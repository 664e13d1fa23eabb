source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] ideal_stage.tcl]

set folder [test::scratch]
set image [file join $folder backend.vvp]

# Runs the driver on a list of residues. Returns {status lines output}.
proc run_backend {name residues args} {
    set input [file join $::folder $name.txt]
    set output [file join $::folder $name.codes]
    test::write $input $residues
    file delete $output
    set status 0
    if {[catch {exec vvp -n $::image +residues=$input +codes=$output {*}$args 2>@1} message options]} {
        set status 1
    }
    set lines {}
    if {[file exists $output]} {
        set channel [open $output]
        set lines [split [string trim [read $channel]] \n]
        close $channel
    }
    return [list $status $lines $message]
}

if {[catch {exec iverilog -g2012 -o $image {*}[glob [file join $test::root model *.sv]] 2>@1} message]} {
    test::report compile 0 $message
    test::done
    exit
}
test::report compile 1 ""

# KNOWN CODES
# Away from a threshold an ideal back end gives floor(256 + 256 r / Vref).
set residues {0.0012 0.4 -0.4 0.5999 -0.5999 0.1 -0.2231}
lassign [run_backend known [join $residues \n]\n] status lines message
test::equal known_status $status 0
foreach residue $residues line $lines {
    test::equal known_$residue [lindex $line end] [expr {int(floor(256 + 256 * $residue / 0.6))}]
}
test::equal known_bits [lindex $lines 0] "1 1 1 1 1 1 1 2 256"

lassign [run_backend low_vref "0.1\n-0.3\n" +vref=0.5] status lines message
test::equal low_vref_code [lmap line $lines {lindex $line end}] [list [expr {int(floor(256 + 256 * 0.1 / 0.5))}] [expr {int(floor(256 - 256 * 0.3 / 0.5))}]]

# A stage-2 gain of 2.1 sends 0.21 V to stage 3, whose back end reads floor(128 + 128 x 0.21 / 0.6).
lassign [run_backend stage_gain "0.1\n" +stage2_gain=2.1] status lines message
test::equal stage_gain_code [lindex $lines 0 end] [expr {128 + 172}]
lassign [run_backend stage_offset "0.16\n" +stage2_offset_high=0.02] status lines message
test::equal stage_offset_bits [lindex $lines 0 0] 1

# AGAINST THE TCL BACK END
set residues {}
set seed 12345
for {set k 0} {$k < 400} {incr k} {
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    lappend residues [format %.9f [expr {-0.6 + 1.2 * $seed / 2147483648.0}]]
}
lassign [run_backend sweep [join $residues \n]\n] status lines message
set differ 0
foreach residue $residues line $lines {
    lassign [ideal::backend $residue 0.6] code bits
    if {$line ne [concat $bits $code]} {
        incr differ
        puts "  model $line, Tcl [concat $bits $code] at $residue V"
    }
}
test::equal sweep_count [llength $lines] 400
test::equal sweep_agreement $differ 0

# BAD INPUT
foreach {name text} {garbled "0.1\nresidue\n" two_values "0.1 0.2\n" empty "\n"} {
    lassign [run_backend $name $text] status lines message
    test::report $name [expr {$status != 0 && [string match -nocase *fatal* $message]}] "exit $status: $message"
}
set status [catch {exec vvp -n $image +residues=[file join $folder nothing_here.txt] 2>@1} message]
test::report missing_file [expr {$status != 0}] $message
set status [catch {exec vvp -n $image 2>@1} message]
test::report no_residues_argument [expr {$status != 0}] $message

test::done
