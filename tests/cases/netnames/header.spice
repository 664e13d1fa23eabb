* Stand-ins for the kit's devices, so that a bench of the runner needs no models: each MOS
* is a 1 kilohm resistor from drain to source.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 pd=0 as=0 ps=0
r1 d s 1k
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 pd=0 as=0 ps=0
r1 d s 1k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b w=1 l=1
c1 a b 1f
.ends
.subckt sky130_fd_pr__res_high_po_0p35 a b body l=1
r1 a b 1k
.ends
