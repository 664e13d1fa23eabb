.include $ROOT/spice/stage1.spice

* STAGE-2 INPUT
* Stage 2 as stage 1 sees it: input switches, Cs halves and Cf of mdac2 with the summing-node
* switch and its input-bias generator, and both comparators. The amplifier, CMFB and DAC are
* left out because stage 1 never sees them, and their gates and wiring on the clock nets are
* added below as estimated loads so the phase edges stay those of the converter.
.subckt stage2_input inp inn vthp vthn ps pse pseb psx ibias vdd vss
xmiap inp psx sap vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmibp inp psx sbp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmifp inp psx fp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmian inn psx san vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmibn inn psx sbn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmifn inn psx fn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcsap xp sap sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
xcsbp xp sbp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
xcfp xp fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=28 mult=28
xcsan xn san sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
xcsbn xn sbn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
xcfn xn fn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=28 mult=28
xmxp xp pse vbin vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxn xn pse vbin vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_xp xp vss 10f
cw_xn xn vss 10f

* gates of stage 2's amplifier input pair, 30/0.5 um in saturation. Without them the
* summing-node switch's charge splits differently at the p2e fall, and the jump read there
* came out 0.03 % low.
cgate_xp xp vss 100f
cgate_xn xn vss 100f

* input bias as stage 2's amplifier makes it, from a plain diode in place of its cascoded one
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb5 vbin ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=17.5 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xr0 vsr vdd vss sky130_fd_pr__res_high_po w=0.35 l=8.1
xmxd vbin vbin vsr vsr sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmdx vss vbin vss vss sky130_fd_pr__nfet_01v8 l=10 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* sub-ADC, each output loaded by the stage logic's inputs
xhi inp inn vthp vthn pseb hi hib vdd vss comparator
xlo inp inn vthn vthp pseb lo lob vdd vss comparator
cw_hi hi vss 12f
cw_lo lo vss 12f
.ends stage2_input

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp_src vrefp_b 0 1.2
vrefn_src vrefn_b 0 0.6
vcm_src vcm_b 0 0.9
rrefp vrefp_b vrefp_l 25
lrefp vrefp_l vrefp 1n
rrefn vrefn_b vrefn_l 25
lrefn vrefn_l vrefn 1n
rcm vcm_b vcm_l 25
lcm vcm_l vcm 1n

* CLOCK, BIAS AND REFERENCE LADDER
vclk clk_b 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_b clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
xref vrefp vrefn vcm vr2 vr3 vr4 vr5 vr6 vdd 0 refnet

* STAGE 1 AND ITS LOAD
xs1 vinp vinn r1p r1n vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib1 t3 t2 t1 t0 b1 b0 vdd 0 stage1
xs2 r1p r1n vr5 vr3 p2 p2e p2eb p2x ib2 vdd 0 stage2_input

* ESTIMATED LOADS
* stages 3 to 8 and the flash on the clock, the logic on the bits
Cw_p1 p1 0 1p
Cw_p1b p1b 0 1p
Cw_p1e p1e 0 0.5p
Cw_p1eb p1eb 0 0.5p
Cw_p1x p1x 0 1p
Cw_p2 p2 0 1p
Cw_p2b p2b 0 1p
Cw_p2e p2e 0 0.5p
Cw_p2eb p2eb 0 0.5p
Cw_p2x p2x 0 1p
Cw_clk_dig clk_dig 0 0.1p
Cw_b1 b1 0 10f
Cw_b0 b0 0 10f

* stage 2's amplifier, CMFB, reset and DAC logic on the clock: gates and mdac2's wire estimates
Cs2_p1 p1 0 35f
Cs2_p1b p1b 0 4f
Cs2_p1x p1x 0 100f
Cs2_p2 p2 0 21f
Cs2_p2b p2b 0 4f
Cs2_p2e p2e 0 30f
Cs2_p2x p2x 0 70f

* UNUSED BIAS OUTPUTS
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vr2)=0.75 v(vr3)=0.825 v(vr4)=0.9 v(vr5)=0.975 v(vr6)=1.05
.ic v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}
.ic v(r1p)=0.9 v(r1n)=0.9
