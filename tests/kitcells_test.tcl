source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools kitcells.tcl]

set library [file join $test::root tests cases kitcells library.spice]

set text "xbuf a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2\nxinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends"
set found [kitcells::missing $text $library]
test::equal only_missing_cell [regexp -all {\.subckt} $found] 1
test::equal missing_is_buffer [string match "*subckt sky130_fd_sc_hd__buf_2 *" $found] 1
test::equal whole_definition [string match "*X0 X A*\n.ends" $found] 1
test::equal nothing_missing [kitcells::missing "xinv a 0 0 vdd vdd y SKY130_FD_SC_HD__INV_1\n.SUBCKT sky130_fd_sc_hd__inv_1 A\n.ends" $library] ""
test::fails unknown_cell {kitcells::missing "x1 a b sky130_fd_sc_hd__nokit_9" $library} "*has no sky130_fd_sc_hd__nokit_9*"
test::fails missing_library {kitcells::missing "x1 a b sky130_fd_sc_hd__buf_2" [file join $test::root tests cases kitcells none.spice]} "*couldn't open*"
test::equal kit_library_has_flash_cells [regexp -all {\.subckt} [kitcells::missing "x1 sky130_fd_sc_hd__buf_2\nx2 sky130_fd_sc_hd__xor3_1"]] 2

test::done
