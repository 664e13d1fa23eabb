source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] tester.tcl]
source [file join [file dirname [info script]] decks.tcl]

# MAIN
records::main {
    set folder [file normalize [records::run_folder]]
    set tester::vdd [records::number [session::setting SIGNOFF_VDD 1.8] SIGNOFF_VDD]
    lassign [records::signoff_files] header netlist
    set cosim [file join $tester::root build rtl hompipe_correct_cosim.vvp]
    if {![file readable $cosim]} {
        error "the correction logic is not built: $cosim"
    }

    # deck: the title, the corner's header and netlist, the kit's cells that the flash uses, then
    # the bench with its includes read in
    set deck [deck::prepare benches/trim_converter.sp $folder $header $netlist]

    cd $folder
    set session::transcript [open [file join $folder trim_ngspice.log] w]
    set tester::log [open [file join $folder trim_conversions.txt] w]
    puts $tester::log "# code level_v bits test_code code"

    set failed [catch {
        session::start $deck
        session::command "save v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(valid) v(vrefp) v(vrefn)"

        # warm-up at mid-scale, then the on-chip Vref over the last warm-up period
        set first [tester::batch [lrepeat [expr {$tester::warmup_periods / 2}] 0.0]]
        tester::read [expr {$first + $tester::warmup_periods - 2}] 2
        set last [expr {($tester::next_period - 1) * $tester::period}]
        lassign [session::measure [list \
            "meas tran onchip_vrefp avg v(vrefp) from=[expr {$last - $tester::period}] to=$last" \
            "meas tran onchip_vrefn avg v(vrefn) from=[expr {$last - $tester::period}] to=$last"] \
            {onchip_vrefp onchip_vrefn}] vrefp vrefn
        set tester::vref [expr {$vrefp - $vrefn}]
        if {abs($tester::vref - 0.6) > 0.01} {
            error [format "on-chip Vref is %.4f V" $tester::vref]
        }
        set tester::code_now 8

        set result [trim::search tester::convert vref $tester::vref]
        set cpu [session::cpu_seconds]
    } message options]
    session::finish
    close $tester::log
    close $session::transcript
    if {$failed} {
        return -options $options $message
    }

    puts [format "on-chip Vref %.6f V, %d conversions of %d samples, %d transitions bisected again, transitions %s" \
        $tester::vref [dict get $result conversions] [expr {2 * [dict get $result conversions]}] \
        [dict get $result rebisections] \
        [lmap bracket [dict get $result transitions] {format %+.5f [lindex $bracket 0]}]]
    dict for {code error} [dict get $result errors] {
        puts [format "code %2d gain error %+.4f %%" $code $error]
    }
    puts [format "CPU time %.1f s in ngspice" $cpu]
    records::figure gain_error_pct [dict get $result gain_error_pct]
    records::figure untrimmed_signed_pct [dict get $result untrimmed_error_pct]
    records::figure trim_code [dict get $result code]
    records::figure cpu_s $cpu
}
