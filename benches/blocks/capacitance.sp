sampled capacitance of one side of each mdac, Cs halves and Cf from the input plates to the summing node

* A 1 V, 1 MHz source drives each side's plates with the summing node at ground.
vmdac1 plate1 0 dc 0 ac 1
xcsa1 plate1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcsb1 plate1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcf1 plate1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=53 mult=53
xcff1 plate1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=2 m=1 mult=1

vmdac2 plate2 0 dc 0 ac 1
xcsa2 plate2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
xcsb2 plate2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
xcf2 plate2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=28 mult=28

vmdac3 plate3 0 dc 0 ac 1
xcsa3 plate3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=7 mult=7
xcsb3 plate3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=7 mult=7
xcf3 plate3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14

.control
set num_threads=1
ac lin 1 1meg 1meg
let c1 = mag(i(vmdac1)) / (2 * pi * 1e6)
let c2 = mag(i(vmdac2)) / (2 * pi * 1e6)
let c3 = mag(i(vmdac3)) / (2 * pi * 1e6)
echo "mdac1 $&c1" > capacitance.txt
echo "mdac2 $&c2" >> capacitance.txt
echo "mdac3 $&c3" >> capacitance.txt
rusage totalcputime
.endc
.end
