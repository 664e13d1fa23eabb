source [file join [file dirname [info script]] settle.tcl]

namespace eval fullscale {
    variable vref 0.6
    variable threshold 0.15
    variable misplaced 0.03
    variable near_zero 0.15
    variable near_full 0.45
    variable guard 2e-9
}

# Reads the input file: the time each sample is applied and its differential value, a line each.
proc fullscale::read_inputs {path} {
    set row 0
    set inputs {}
    foreach line [records::read_lines $path] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path line $row: expected a time and an input"
        }
        lappend inputs [lmap field $fields {records::number $field "$path line $row"}]
    }
    if {[llength $inputs] == 0} {
        error "$path: no samples"
    }
    return [lsort -real -index 0 $inputs]
}

# Ideal residue of a 1.5-bit stage, 2 x - D Vref
proc fullscale::ideal {x} {
    variable vref
    variable threshold
    set level [expr {$x > $threshold ? 1 : ($x < -$threshold ? -1 : 0)}]
    return [list $level [expr {2.0 * $x - $level * $vref}]]
}

# RESIDUES
# A stage samples an input at the first fall of its sampling early phase after the input is
# applied, and the next stage takes its residue at the following fall of the amplify early phase.
# The residue is read 2 ns before that fall, because the clock edges and the next stage's
# comparators kick the outputs by more than 10 mV around it.
proc fullscale::residues {table inputs column sampling amplifying} {
    variable misplaced
    variable guard
    foreach name [list time $column $sampling $amplifying] {
        if {![dict exists $table $name]} {
            error "column $name is missing"
        }
    }
    set times [dict get $table time]
    set sample_falls [settle::crossings $times [dict get $table $sampling] \
        [settle::half_high [dict get $table $sampling] $sampling] fall]
    set read_falls [settle::crossings $times [dict get $table $amplifying] \
        [settle::half_high [dict get $table $amplifying] $amplifying] fall]
    set result {}
    foreach input $inputs {
        lassign $input applied x
        set sampled [settle::first_after $sample_falls $applied]
        if {$sampled eq ""} {
            error [format "%s: the input applied at %.4g us is never sampled" $column [expr {$applied * 1e6}]]
        }
        set read [settle::first_after $read_falls $sampled]
        if {$read eq ""} {
            error [format "%s: no residue read after the sample at %.4g us" $column [expr {$sampled * 1e6}]]
        }
        set residue [records::value_at $times [dict get $table $column] [expr {$read - $guard}]]
        lassign [fullscale::ideal $x] level expected
        if {abs($residue - $expected) > $misplaced} {
            error [format "%s: residue %.4f V at %.4g us for input %+.4f V, expected about %+.4f V" \
                $column $residue [expr {$read * 1e6}] $x $expected]
        }
        lappend result [list $x $residue $level]
    }
    return $result
}

# GAIN AT FULL SCALE
# On each sign's DAC segment, the gain between the two samples nearest full scale against the
# gain between the two nearest zero residue. The result holds each sign and the one further off.
proc fullscale::gain_error {samples} {
    variable near_zero
    variable near_full
    set result {}
    set worst ""
    foreach sign {1 -1} name {positive negative} {
        set segment {}
        foreach sample $samples {
            lassign $sample x residue level
            if {$level == $sign} {
                lappend segment [list [expr {abs($x)}] $x $residue]
            }
        }
        if {[llength $segment] != 4} {
            error "[llength $segment] samples on the $name segment, expected four"
        }
        set segment [lsort -real -index 0 $segment]
        set gains {}
        foreach pair [list [lrange $segment 0 1] [lrange $segment 2 3]] limit [list $near_zero $near_full] \
            kind {zero full} {
            lassign $pair a b
            lassign $a - xa ra
            lassign $b - xb rb
            set middle [expr {abs([lindex [fullscale::ideal [expr {($xa + $xb) / 2.0}]] 1])}]
            if {($kind eq "zero" && $middle > $limit) || ($kind eq "full" && $middle < $limit)} {
                error [format "the %s pair of the %s segment sits at a residue of %.3f V" $kind $name $middle]
            }
            lappend gains [expr {($rb - $ra) / ($xb - $xa)}]
        }
        lassign $gains small full
        set error_pct [expr {($full / $small - 1.0) * 100.0}]
        dict set result $name [dict create small $small full $full error_pct $error_pct]
        if {$worst eq "" || abs($error_pct) > abs($worst)} {
            set worst $error_pct
        }
    }
    dict set result worst_pct $worst
    return $result
}
