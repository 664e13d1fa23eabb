source [file join [file dirname [info script]] harness.tcl]
source [file join $test::root tools decks.tcl]

set folder [test::scratch]
set run [file join $folder run]
file mkdir $run [file join $folder Images]
set image [file join $folder Images Logic_Cosim.vvp]
test::write $image "compiled logic\n"

# CO-SIMULATION IMAGES
set lines [list "* title" ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\]" "r1 a 0 1k"]
set result [deck::cosim_images $lines $run]
test::equal image_named_relative [lindex $result 1] {.model logic d_cosim simulation="ivlng" sim_args=["./logic_cosim.vvp"]}
test::equal image_copied [test::read_text [file join $run logic_cosim.vvp]] "compiled logic\n"
test::equal other_lines_kept [list [lindex $result 0] [lindex $result 2]] [list "* title" "r1 a 0 1k"]
set relative {.model logic d_cosim simulation="ivlng" sim_args=["./here.vvp"]}
test::equal relative_left [deck::cosim_images [list $relative] $run] [list $relative]
test::fails image_missing {deck::cosim_images [list "sim_args=\[\"[file join $folder none.vvp]\"\]"] $run} "*image*none.vvp is missing*"

# FAILURES
test::equal unopened_image [llength [deck::failures "x\n/tmp/a.vvp: Unable to open input file.\ny"]] 1
test::equal clean_output [llength [deck::failures "Note: all fine\nTotal elapsed time (seconds) = 3"]] 0

test::done
