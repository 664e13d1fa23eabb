* Two devices of core with the same model, length and nets: an extraction can't tell them apart.
.subckt amp in out vdd vss
xcore in out vdd vss core
.ends
.subckt core a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4
XM2 vss a y vss sky130_fd_pr__nfet_01v8 L=0.5 W=2
.ends
