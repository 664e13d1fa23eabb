source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] trim_steps.tcl]

records::main {
    set folder [records::run_folder]
    set schedule [trimsteps::read_schedule [file join $folder trim_steps_schedule.txt]]
    set table [records::read_table [file join $folder trim_steps.txt] {time p2e residue}]
    set errors [trimsteps::gain_errors [trimsteps::residues $table $schedule]]
    set result [trimsteps::analyze $errors]

    set code 0
    set previous ""
    foreach error $errors {
        set step [expr {$previous eq "" ? "" : [format "step %+.4f %%" [expr {$error - $previous}]]}]
        puts [format "code %2d  gain error %+.4f %%  %s" $code $error $step]
        set previous $error
        incr code
    }
    foreach share [dict get $result shares] bit {t0 t1 t2 t3} {
        puts [format "%s weighs %.3f of its binary share" $bit $share]
    }
    puts [format "mean step %+.4f %%, worst step from code %d" [dict get $result mean_step] [dict get $result worst_step]]
    records::figure rising_steps [dict get $result rising]
    records::figure step_dnl [dict get $result step_dnl]
}
