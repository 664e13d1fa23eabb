source [file join [file dirname [info script]] rtl_bench.tcl]

records::main {
    set files [list [file join $rtl::root benches rtl_reset.sv] [rtl::design]]
    set result [rtl::simulate rtl_reset rtl_reset $files {} {unknown_bits}]
    records::figure unknown_bits [dict get $result unknown_bits]
}
