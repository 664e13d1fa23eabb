stage-1 trim bench: stage 1 on transistors loaded by stage 2, levels and trim code set by the search

.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice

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
xs2 r1p r1n r2p r2n vrefp vrefn vcm vr5 vr3 p2 p2b p2e p2eb p2x p1 p1b p1x ib2 d2h d2l vdd 0 stage2

* ESTIMATED LOADS
* stages 3 to 8 and the flash on the clock, stage 3 on stage 2, the logic on the bits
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
Cw_r2p r2p 0 0.3p
Cw_r2n r2n 0 0.3p
Cw_b1 b1 0 10f
Cw_b0 b0 0 10f
Cw_d2h d2h 0 10f
Cw_d2l d2l 0 10f

* UNUSED BIAS OUTPUTS
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT
* The search rewrites both PWL tables while the transient is paused.
vinp_src vinp_b 0 pwl(0 0.9 1 0.9)
vinn_src vinn_b 0 pwl(0 0.9 1 0.9)
rinp vinp_b vinp 50
rinn vinn_b vinn 50

* TRIM CODE
* code 8 to start, rewritten by the search like the input
vt3_src t3_b 0 pwl(0 {vdd} 1 {vdd})
vt2_src t2_b 0 pwl(0 0 1 0)
vt1_src t1_b 0 pwl(0 0 1 0)
vt0_src t0_b 0 pwl(0 0 1 0)
rt3 t3_b t3 1k
rt2 t2_b t2 1k
rt1 t1_b t1 1k
rt0 t0_b t0 1k

.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vr2)=0.75 v(vr3)=0.825 v(vr4)=0.9 v(vr5)=0.975 v(vr6)=1.05
.ic v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}
.ic v(r1p)=0.9 v(r1n)=0.9 v(r2p)=0.9 v(r2n)=0.9
.end
