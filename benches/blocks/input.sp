stage-1 input network sampling a full-scale sine through the 50 ohm source, stage 2's input as load

* SOURCE
* 5/11 of the clock, so eleven samples visit eleven evenly spaced phases of the sine
.param amplitude = 0.6 frequency = {10e6 * 5 / 11}
.csparam amplitude = {amplitude}
.csparam frequency = {frequency}

.include $ROOT/benches/blocks/pins.inc
.include $ROOT/benches/blocks/inputs.inc

vinp inp_src 0 sin(0.9 {amplitude / 2} {frequency})
vinn inn_src 0 sin(0.9 {-amplitude / 2} {frequency})
rinp inp_src inp 50
rinn inn_src inn 50

* trim code 8
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* CLOCK AND BIAS
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias

* STAGES
.include $ROOT/spice/stage1.spice
xs1 inp inn rp rn vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib1 t3 t2 t1 t0 b1 b0 vdd 0 stage1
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
option method=gear reltol=1e-4
save p1e rp rn [[net xs1.xmdac.sap]] [[net xs1.xmdac.sbp]] [[net xs1.xmdac.fp]] [[net xs1.xmdac.xp]]
+ [[net xs1.xmdac.san]] [[net xs1.xmdac.sbn]] [[net xs1.xmdac.fn]] [[net xs1.xmdac.xn]]
tran 0.1n 1.2u 0 0.5n

* SAMPLED VALUE
* The charge on each side's Cs halves and Cf against the summing node, over the side's
* capacitance (Cs halves of 27 units each, Cf of 54)
let side_p = 0.25 * v([[net xs1.xmdac.sap]]) + 0.25 * v([[net xs1.xmdac.sbp]]) + 0.5 * v([[net xs1.xmdac.fp]]) - v([[net xs1.xmdac.xp]])
let side_n = 0.25 * v([[net xs1.xmdac.san]]) + 0.25 * v([[net xs1.xmdac.sbn]]) + 0.5 * v([[net xs1.xmdac.fn]]) - v([[net xs1.xmdac.xn]])
let sampled = side_p - side_n
let common = (v(rp) + v(rn)) / 2
let sampling = v(p1e)
linearize sampling sampled common
wrdata input.txt sampling sampled common
echo "$&amplitude $&frequency" > source.txt
rusage totalcputime
.endc
.end
