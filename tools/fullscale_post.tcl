source [file join [file dirname [info script]] records.tcl]
source [file join [file dirname [info script]] fullscale.tcl]

# Cell, record column, sampling and amplify early phases
set cells {
    mdac1 residue_a p1e p2e
    mdac2 residue_b p2e p1e
    mdac3 residue_c p1e p2e
}

records::main {
    set folder [records::run_folder]
    set inputs [fullscale::read_inputs [file join $folder fullscale_inputs.txt]]
    set table [records::read_table [file join $folder fullscale.txt] \
        {time p1e p2e residue_a residue_b residue_c}]
    set figures {}
    foreach {cell column sampling amplifying} $cells {
        set samples [fullscale::residues $table $inputs $column $sampling $amplifying]
        foreach sample $samples {
            lassign $sample x residue
            puts [format "%s  input %+.4f V  residue %+.6f V" $cell $x $residue]
        }
        set result [fullscale::gain_error $samples]
        foreach side {positive negative} {
            dict with result $side {
                puts [format "%s  %s side: gain %.6f near zero, %.6f near full scale, %+.4f%%" \
                    $cell $side $small $full $error_pct]
            }
        }
        lappend figures ${cell}_pct [dict get $result worst_pct]
        lappend figures ${cell}_gain [expr {([dict get $result positive small] + [dict get $result negative small]) / 2.0}]
    }
    foreach {name value} $figures {
        records::figure $name $value
    }
}
