* amp as a flat extraction: XM1 drawn as two fingers, one with drain and source swapped,
* nets inside core named xcore_n1, devices numbered anew. R1 feeds n1 from the input, so that
* a bench of the runner reads a known voltage there.
.subckt amp in out vdd vss
X0 xcore_n1 in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 vss in xcore_n1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 out xcore_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
X3 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X4 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 xcore_n1 vss 1.5f
X6 out vss vss sky130_fd_pr__res_high_po_0p35 l=9
R1 in xcore_n1 1k
.ends
