stage-1 transfer, settling and amplify-phase operating point, stage 2's input as load

* INPUT SAMPLES
* Each sample is applied 20 ns before its sampling phase. Samples 0 to 6 get a 70 ns amplify
* phase and the full-scale samples 7 and 8 a 300 ns one.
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
rinp inp_src inp 50
rinn inn_src inn 50

* trim code 8
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* CLOCK AND BIAS
* Two normal periods, then the low half (p2, stage 1's amplify phase) held long for each sample
vclk clk_src 0 pwl(0n {vdd} 49n {vdd} 50n 0 99n 0 100n {vdd} 149n {vdd} 150n 0 199n 0 200n {vdd} 249n {vdd}
+ 250n 0 319n 0 320n {vdd} 369n {vdd} 370n 0 439n 0 440n {vdd} 489n {vdd} 490n 0 559n 0
+ 560n {vdd} 609n {vdd} 610n 0 679n 0 680n {vdd} 729n {vdd} 730n 0 799n 0 800n {vdd}
+ 849n {vdd} 850n 0 919n 0 920n {vdd} 969n {vdd} 970n 0 1039n 0 1040n {vdd} 1089n {vdd}
+ 1090n 0 1389n 0 1390n {vdd} 1439n {vdd} 1440n 0 1739n 0 1740n 0 1741n {vdd})
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
vibias ib1 ib1_stage 0

* STAGES
.include $ROOT/spice/stage1.spice
xs1 inp inn rp rn vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib1_stage t3 t2 t1 t0 b1 b0 vdd 0 stage1
xs2 rp rn vr5 vr3 p2e p2eb p2x ib2 vdd 0 stage_load k=0.5

* ESTIMATED LOADS
* stages 3 to 8 and the flash on the clock
cw_p1 p1 0 1p
cw_p1b p1b 0 1p
cw_p1e p1e 0 0.5p
cw_p1eb p1eb 0 0.5p
cw_p1x p1x 0 1p
cw_p2 p2 0 1p
cw_p2b p2b 0 1p
cw_p2e p2e 0 0.5p
cw_p2eb p2eb 0 0.5p
cw_p2x p2x 0 1p

* START
.ic v(rp)=0.9 v(rn)=0.9 v([[net xs1.xmdac.ctrl]])=0.68 v([[net xs1.xmdac.xota.o1p]])=0.6 v([[net xs1.xmdac.xota.o1n]])=0.6
+ v([[net xs1.xmdac.pgp]])=0.55 v([[net xs1.xmdac.pgn]])=0.55
+ v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU ran the stage block runs 1.4 to 1.6 times faster than the default sparse solver
option method=gear reltol=1e-4 klu
save p1e p2 p2e rp rn b1 b0 i(vibias)
save [[net xs1.xmdac.xp]] [[net xs1.xmdac.xn]] [[net xs1.xmdac.ctrl]] [[net xs1.xmdac.pgp]] [[net xs1.xmdac.pgn]]
save [[net xs1.xmdac.xota.o1p]] [[net xs1.xmdac.xota.o1n]]
tran 0.1n 1.75u 0 0.5n
let sampling = v(p1e)
let amplify = v(p2)
let next = v(p2e)
let residue = v(rp) - v(rn)
let common = (v(rp) + v(rn)) / 2
let digit1 = v(b1)
let digit0 = v(b0)
let xp = v([[net xs1.xmdac.xp]])
let xn = v([[net xs1.xmdac.xn]])
let op = v(rp)
let on = v(rn)
let o1p = v([[net xs1.xmdac.xota.o1p]])
let o1n = v([[net xs1.xmdac.xota.o1n]])
let ctrl = v([[net xs1.xmdac.ctrl]])
let pgp = v([[net xs1.xmdac.pgp]])
let pgn = v([[net xs1.xmdac.pgn]])
let ibias = i(vibias)
linearize sampling amplify next residue common digit1 digit0 xp xn op on o1p o1n ctrl pgp pgn ibias
wrdata stage.txt sampling amplify next residue common digit1 digit0 xp xn op on o1p o1n ctrl pgp pgn ibias
echo "$&x0 $&x1 $&x2 $&x3 $&x4 $&x5 $&x6 $&x7 $&x8" > inputs.txt
rusage totalcputime
.endc
.end
