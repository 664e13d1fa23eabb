source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] loop.tcl]

records::main {
    set folder [records::run_folder]
    lassign [loop::read_tones [file join $folder loop_tones.txt]] start stop tones
    set related [loop::relations $tones [expr {1.0 / ($stop - $start)}]]
    if {[llength $related] > 0} {
        error "the tone grid has harmonic relations: [join $related {; }]"
    }
    set columns {time va vb ia ib}

    set record {}
    foreach mode {dm cm} {
        set voltage_run [records::read_table [file join $folder loop_${mode}_v.txt] $columns]
        set current_run [records::read_table [file join $folder loop_${mode}_i.txt] $columns]
        set response [loop::gain $voltage_run $current_run $tones $start $stop]
        if {[catch {loop::margin $response} margin]} {
            error "$mode loop: $margin"
        }
        set pm($mode) [dict get $margin pm_deg]
        set ugf($mode) [dict get $margin ugf_hz]
        foreach point $response {
            lassign $point frequency gain
            puts [format "%s tone %10.4g Hz  |T| %10.4g  arg %+8.2f deg" $mode $frequency \
                [loop::magnitude $gain] [loop::degrees $gain]]
            lappend record [format "%s %.6g %.8g %.8g" $mode $frequency {*}$gain]
        }
    }
    loop::check_spacing $tones [list $ugf(dm) $ugf(cm)] $loop::widest_step

    set channel [open [file join $folder loop_response.txt] w]
    puts $channel [join $record \n]
    close $channel

    records::figure pm_dm_deg $pm(dm)
    records::figure pm_cm_deg $pm(cm)
    records::figure pm_deg [expr {min($pm(dm), $pm(cm))}]
    records::figure ugf_dm_mhz [expr {$ugf(dm) * 1e-6}]
    records::figure ugf_cm_mhz [expr {$ugf(cm) * 1e-6}]
}
