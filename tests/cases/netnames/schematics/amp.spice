* A two-level cell as xschem writes it: amp holds core, core holds two MOS and a net n1.
.subckt amp in out vdd vss
xcore in out vdd vss core k=1
R1 out vss 10k
.ends

.subckt core a y vdd vss k=1
XM1 n1 a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W='4*k' nf=2
XM2 y n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1
XM3 y a vss vss sky130_fd_pr__nfet_01v8 L=1
+ W=2 nf=1
.ends
