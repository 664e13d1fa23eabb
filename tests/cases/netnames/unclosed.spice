* garbled: a subcircuit with no .ends
.subckt amp in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
