transfer, settling and amplify-phase operating point of mdac2 and mdac3, each with its next stage's input as load

* INPUT SAMPLES
* Each sample is applied 20 ns before the sampling phase of both cells. Samples 0 to 6 get a
* 70 ns amplify phase and the full-scale samples 7 and 8 a 300 ns one.
.param x0 = 0 x1 = 0.10 x2 = -0.10 x3 = 0.20 x4 = -0.20 x5 = 0.40 x6 = -0.40 x7 = 0.58 x8 = -0.58
.csparam x0 = {x0}
.csparam x1 = {x1}
.csparam x2 = {x2}
.csparam x3 = {x3}
.csparam x4 = {x4}
.csparam x5 = {x5}
.csparam x6 = {x6}
.csparam x7 = {x7}
.csparam x8 = {x8}

.include $ROOT/benches/blocks/pins.inc
.include $ROOT/benches/blocks/inputs.inc

* INPUT
* one source a side, and 50 ohm from it into each cell under test
vinp inp_src 0 pwl(0n 0.9 180n 0.9 181n {0.9 + x0 / 2} 300n {0.9 + x0 / 2} 301n {0.9 + x1 / 2}
+ 420n {0.9 + x1 / 2} 421n {0.9 + x2 / 2} 540n {0.9 + x2 / 2} 541n {0.9 + x3 / 2}
+ 660n {0.9 + x3 / 2} 661n {0.9 + x4 / 2} 780n {0.9 + x4 / 2} 781n {0.9 + x5 / 2}
+ 900n {0.9 + x5 / 2} 901n {0.9 + x6 / 2} 1020n {0.9 + x6 / 2} 1021n {0.9 + x7 / 2}
+ 1370n {0.9 + x7 / 2} 1371n {0.9 + x8 / 2})
vinn inn_src 0 pwl(0n 0.9 180n 0.9 181n {0.9 - x0 / 2} 300n {0.9 - x0 / 2} 301n {0.9 - x1 / 2}
+ 420n {0.9 - x1 / 2} 421n {0.9 - x2 / 2} 540n {0.9 - x2 / 2} 541n {0.9 - x3 / 2}
+ 660n {0.9 - x3 / 2} 661n {0.9 - x4 / 2} 780n {0.9 - x4 / 2} 781n {0.9 - x5 / 2}
+ 900n {0.9 - x5 / 2} 901n {0.9 - x6 / 2} 1020n {0.9 - x6 / 2} 1021n {0.9 - x7 / 2}
+ 1370n {0.9 - x7 / 2} 1371n {0.9 - x8 / 2})
rb_p inp_src b_inp 50
rb_n inn_src b_inn 50
rc_p inp_src c_inp 50
rc_n inn_src c_inn 50

* CLOCKS AND BIAS
* Clock a holds its low half (p2) long for each sample, so stage 3 amplifies all through it.
* Clock b holds its high half (p1) long for stage 2 instead.
vclka clka_src 0 pwl(0n {vdd} 49n {vdd} 50n 0 99n 0 100n {vdd} 149n {vdd} 150n 0 199n 0 200n {vdd} 249n {vdd}
+ 250n 0 319n 0 320n {vdd} 369n {vdd} 370n 0 439n 0 440n {vdd} 489n {vdd} 490n 0 559n 0
+ 560n {vdd} 609n {vdd} 610n 0 679n 0 680n {vdd} 729n {vdd} 730n 0 799n 0 800n {vdd}
+ 849n {vdd} 850n 0 919n 0 920n {vdd} 969n {vdd} 970n 0 1039n 0 1040n {vdd} 1089n {vdd}
+ 1090n 0 1389n 0 1390n {vdd} 1439n {vdd} 1440n 0 1739n 0 1740n 0 1741n {vdd})
rclka clka_src clka 50
xclka clka p1a p1ba p1ea p1eba p1xa p2a p2ba p2ea p2eba p2xa clk_diga vdd 0 clkgen
vclkb clkb_src 0 pwl(0n {vdd} 49n {vdd} 50n 0 99n 0 100n {vdd} 149n {vdd} 150n 0 199n 0 200n 0 249n 0 250n {vdd}
+ 319n {vdd} 320n 0 369n 0 370n {vdd} 439n {vdd} 440n 0 489n 0 490n {vdd} 559n {vdd} 560n 0
+ 609n 0 610n {vdd} 679n {vdd} 680n 0 729n 0 730n {vdd} 799n {vdd} 800n 0 849n 0 850n {vdd}
+ 919n {vdd} 920n 0 969n 0 970n {vdd} 1039n {vdd} 1040n 0 1089n 0 1090n {vdd} 1389n {vdd}
+ 1390n 0 1439n 0 1440n {vdd} 1739n {vdd} 1740n {vdd} 1741n 0)
rclkb clkb_src clkb 50
xclkb clkb p1b p1bb p1eb p1ebb p1xb p2b p2bb p2eb p2ebb p2xb clk_digb vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
vibias_b ib2 ib2_stage 0
vibias_c ib4 ib4_stage 0
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STAGES
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/stage3.spice
xb2 b_inp b_inn b_rp b_rn vrefp vrefn vcm vr5 vr3 p2b p2bb p2eb p2ebb p2xb p1b p1bb p1xb ib2_stage b2b1 b2b0 vdd 0 stage2
xb3 b_rp b_rn vr5 vr3 p1eb p1ebb p1xb ib3 vdd 0 stage_load k=0.25
xc3 c_inp c_inn c_rp c_rn vrefp vrefn vcm vr5 vr3 p1a p1ba p1ea p1eba p1xa p2a p2ba p2xa ib4_stage c3b1 c3b0 vdd 0 stage3
xc4 c_rp c_rn vr5 vr3 p2ea p2eba p2xa ib5 vdd 0 stage_load k=0.25

* ESTIMATED LOADS
* the other stages and the flash on each clock
cw_p1a p1a 0 1p
cw_p1ba p1ba 0 1p
cw_p1ea p1ea 0 0.5p
cw_p1eba p1eba 0 0.5p
cw_p1xa p1xa 0 1p
cw_p2a p2a 0 1p
cw_p2ba p2ba 0 1p
cw_p2ea p2ea 0 0.5p
cw_p2eba p2eba 0 0.5p
cw_p2xa p2xa 0 1p
cw_p1b p1b 0 1p
cw_p1bb p1bb 0 1p
cw_p1eb p1eb 0 0.5p
cw_p1ebb p1ebb 0 0.5p
cw_p1xb p1xb 0 1p
cw_p2b p2b 0 1p
cw_p2bb p2bb 0 1p
cw_p2eb p2eb 0 0.5p
cw_p2ebb p2ebb 0 0.5p
cw_p2xb p2xb 0 1p

* START
.ic v(b_rp)=0.9 v(b_rn)=0.9 v(xb2.xmdac.ctrl)=0.68 v([[net xb2.xmdac.xota.o1p]])=0.6 v([[net xb2.xmdac.xota.o1n]])=0.6
+ v(xb2.xmdac.pgp)=0.55 v(xb2.xmdac.pgn)=0.55
+ v(c_rp)=0.9 v(c_rn)=0.9 v(xc3.xmdac.ctrl)=0.68 v([[net xc3.xmdac.xota.o1p]])=0.6 v([[net xc3.xmdac.xota.o1n]])=0.6
+ v(xc3.xmdac.pgp)=0.55 v(xc3.xmdac.pgn)=0.55
+ v(xclka.vddh)={vdd} v(xclka.ta)={vdd} v(xclka.tb)={vdd}
+ v(xclkb.vddh)={vdd} v(xclkb.ta)={vdd} v(xclkb.tb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU ran the stage block runs 1.4 to 1.6 times faster than the default sparse solver
option method=gear reltol=1e-4 klu
save p1b p1eb p2eb p2a p1ea p2ea b_rp b_rn c_rp c_rn b2b1 b2b0 c3b1 c3b0 i(vibias_b) i(vibias_c)
save xb2.xmdac.xp xb2.xmdac.xn xb2.xmdac.ctrl xb2.xmdac.pgp xb2.xmdac.pgn [[net xb2.xmdac.xota.o1p]] [[net xb2.xmdac.xota.o1n]]
save xc3.xmdac.xp xc3.xmdac.xn xc3.xmdac.ctrl xc3.xmdac.pgp xc3.xmdac.pgn [[net xc3.xmdac.xota.o1p]] [[net xc3.xmdac.xota.o1n]]
tran 0.1n 1.75u 0 0.5n

* MDAC2 RECORD
let sampling = v(p2eb)
let amplify = v(p1b)
let next = v(p1eb)
let residue = v(b_rp) - v(b_rn)
let common = (v(b_rp) + v(b_rn)) / 2
let digit1 = v(b2b1)
let digit0 = v(b2b0)
let xp = v(xb2.xmdac.xp)
let xn = v(xb2.xmdac.xn)
let op = v(b_rp)
let on = v(b_rn)
let o1p = v([[net xb2.xmdac.xota.o1p]])
let o1n = v([[net xb2.xmdac.xota.o1n]])
let ctrl = v(xb2.xmdac.ctrl)
let pgp = v(xb2.xmdac.pgp)
let pgn = v(xb2.xmdac.pgn)
let ibias = i(vibias_b)
linearize sampling amplify next residue common digit1 digit0 xp xn op on o1p o1n ctrl pgp pgn ibias
wrdata stage_mdac2.txt sampling amplify next residue common digit1 digit0 xp xn op on o1p o1n ctrl pgp pgn ibias
setplot tran1

* MDAC3 RECORD
let sampling = v(p1ea)
let amplify = v(p2a)
let next = v(p2ea)
let residue = v(c_rp) - v(c_rn)
let common = (v(c_rp) + v(c_rn)) / 2
let digit1 = v(c3b1)
let digit0 = v(c3b0)
let xp = v(xc3.xmdac.xp)
let xn = v(xc3.xmdac.xn)
let op = v(c_rp)
let on = v(c_rn)
let o1p = v([[net xc3.xmdac.xota.o1p]])
let o1n = v([[net xc3.xmdac.xota.o1n]])
let ctrl = v(xc3.xmdac.ctrl)
let pgp = v(xc3.xmdac.pgp)
let pgn = v(xc3.xmdac.pgn)
let ibias = i(vibias_c)
linearize sampling amplify next residue common digit1 digit0 xp xn op on o1p o1n ctrl pgp pgn ibias
wrdata stage_mdac3.txt sampling amplify next residue common digit1 digit0 xp xn op on o1p o1n ctrl pgp pgn ibias
setplot tran1
echo "$&x0 $&x1 $&x2 $&x3 $&x4 $&x5 $&x6 $&x7 $&x8" > inputs.txt
rusage totalcputime
.endc
.end
