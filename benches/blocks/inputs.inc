* STAGE INPUTS
* What a stage's comparators share its input with: the input switches, Cs halves and Cf with
* the summing-node switch and an input-bias generator. The amplifier never reaches the input.
.subckt stage1_input inp inn pse psx ibias vdd vss
xmiap inp psx sap vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmibp inp psx sbp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmifp inp psx fp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmian inn psx san vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmibn inn psx sbn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmifn inn psx fn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcsap xp sap sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcsbp xp sbp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcfp xp fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=53 mult=53
xcsan xn san sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcsbn xn sbn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcfn xn fn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=53 mult=53
xmxp xp pse vbin vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmxn xn pse vbin vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_xp xp vss 20f
cw_xn xn vss 20f
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb5 vbin ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=17.5 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xr0 vsr vdd vss sky130_fd_pr__res_high_po w=0.35 l=8.1
xmxd vbin vbin vsr vsr sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmdx vss vbin vss vss sky130_fd_pr__nfet_01v8 l=10 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends stage1_input

* the same network of mdacnet, scaled by k (0.5 in stage 2, 0.25 in stages 3 to 8), with gate
* the capacitance of the amplifier's input devices on each summing node
.subckt stage_input inp inn pse psx ibias vdd vss k=0.5 gate=0
xmiap inp psx sap vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w={10*k} nf=1 ad={0.29*10*k} as={0.29*10*k} pd={2*(10*k+0.29)} ps={2*(10*k+0.29)}
xmibp inp psx sbp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w={10*k} nf=1 ad={0.29*10*k} as={0.29*10*k} pd={2*(10*k+0.29)} ps={2*(10*k+0.29)}
xmifp inp psx fp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w={20*k} nf=1 ad={0.29*20*k} as={0.29*20*k} pd={2*(20*k+0.29)} ps={2*(20*k+0.29)}
xmian inn psx san vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w={10*k} nf=1 ad={0.29*10*k} as={0.29*10*k} pd={2*(10*k+0.29)} ps={2*(10*k+0.29)}
xmibn inn psx sbn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w={10*k} nf=1 ad={0.29*10*k} as={0.29*10*k} pd={2*(10*k+0.29)} ps={2*(10*k+0.29)}
xmifn inn psx fn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w={20*k} nf=1 ad={0.29*20*k} as={0.29*20*k} pd={2*(20*k+0.29)} ps={2*(20*k+0.29)}
xcsap xp sap sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={28*k} mult={28*k}
xcsbp xp sbp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={28*k} mult={28*k}
xcfp xp fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={56*k} mult={56*k}
xcsan xn san sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={28*k} mult={28*k}
xcsbn xn sbn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={28*k} mult={28*k}
xcfn xn fn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={56*k} mult={56*k}
xmxp xp pse vbin vss sky130_fd_pr__nfet_01v8 l=0.15 w={max(3,10*k)} nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxn xn pse vbin vss sky130_fd_pr__nfet_01v8 l=0.15 w={max(3,10*k)} nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_xp xp vss {20e-15*k + gate}
cw_xn xn vss {20e-15*k + gate}
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb5 vbin ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=17.5 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xr0 vsr vdd vss sky130_fd_pr__res_high_po w=0.35 l=8.1
xmxd vbin vbin vsr vsr sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmdx vss vbin vss vss sky130_fd_pr__nfet_01v8 l=10 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends stage_input

* STAGE LOAD
* The next stage as the stage under test sees it: its input network with the gates of its
* amplifier's input pair on the summing nodes, and its two comparators. The amplifier, CMFB and
* DAC are left out, because the stage under test never sees them.
.subckt stage_load inp inn vthp vthn pse pseb psx ibias vdd vss k=0.5
xin inp inn pse psx ibias vdd vss stage_input k={k} gate={200e-15*k}
xhi inp inn vthp vthn pseb hi hib vdd vss comparator
xlo inp inn vthn vthp pseb lo lob vdd vss comparator
cw_hi hi vss 12f
cw_lo lo vss 12f
.ends stage_load
