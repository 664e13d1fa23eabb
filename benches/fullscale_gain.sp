closed-loop gain of each mdac at full-scale residues against its gain near zero residue

* INPUT SAMPLES
* Each sample is held for one period from 375 ns on, so every stage samples it once. For each
* sign two inputs put the residue near zero (about -90 and +90 mV) and two near full scale
* (about 510 and 590 mV), all on the segment where the DAC level is the input's sign.
.param x0 = 0.255 x1 = -0.255 x2 = 0.345 x3 = -0.345
.param x4 = 0.555 x5 = -0.555 x6 = 0.595 x7 = -0.595
.csparam x0 = {x0}
.csparam x1 = {x1}
.csparam x2 = {x2}
.csparam x3 = {x3}
.csparam x4 = {x4}
.csparam x5 = {x5}
.csparam x6 = {x6}
.csparam x7 = {x7}

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp_pin 25
lvrefp vrefp_pin vrefp 1n
vvrefn vrefn_src 0 0.6
rvrefn vrefn_src vrefn_pin 25
lvrefn vrefn_pin vrefn 1n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm_pin 25
lvcm vcm_pin vcm 1n
xref vrefp vrefn vcm vr2 vr3 vr4 vr5 vr6 vdd 0 refnet

* INPUT
* One source a side, and 50 ohm from it into each stage under test
vinp inp_src 0 pwl(0 0.9 375n 0.9 376n {0.9 + x0 / 2} 475n {0.9 + x0 / 2} 476n {0.9 + x1 / 2}
+ 575n {0.9 + x1 / 2} 576n {0.9 + x2 / 2} 675n {0.9 + x2 / 2} 676n {0.9 + x3 / 2} 775n {0.9 + x3 / 2}
+ 776n {0.9 + x4 / 2} 875n {0.9 + x4 / 2} 876n {0.9 + x5 / 2} 975n {0.9 + x5 / 2} 976n {0.9 + x6 / 2}
+ 1075n {0.9 + x6 / 2} 1076n {0.9 + x7 / 2})
vinn inn_src 0 pwl(0 0.9 375n 0.9 376n {0.9 - x0 / 2} 475n {0.9 - x0 / 2} 476n {0.9 - x1 / 2}
+ 575n {0.9 - x1 / 2} 576n {0.9 - x2 / 2} 675n {0.9 - x2 / 2} 676n {0.9 - x3 / 2} 775n {0.9 - x3 / 2}
+ 776n {0.9 - x4 / 2} 875n {0.9 - x4 / 2} 876n {0.9 - x5 / 2} 975n {0.9 - x5 / 2} 976n {0.9 - x6 / 2}
+ 1075n {0.9 - x6 / 2} 1076n {0.9 - x7 / 2})
ra_p inp_src a_inp 50
ra_n inn_src a_inn 50
rb_p inp_src b_inp 50
rb_n inn_src b_inn 50
rc_p inp_src c_inp 50
rc_n inn_src c_inn 50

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
* Each cell under test drives the stage that follows it in the pipeline.
.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/stage3.spice
xa1 a_inp a_inn a_rp a_rn vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib1 t3 t2 t1 t0 a1b1 a1b0 vdd 0 stage1
xa2 a_rp a_rn a2p a2n vrefp vrefn vcm vr5 vr3 p2 p2b p2e p2eb p2x p1 p1b p1x ib2 a2b1 a2b0 vdd 0 stage2
xb2 b_inp b_inn b_rp b_rn vrefp vrefn vcm vr5 vr3 p2 p2b p2e p2eb p2x p1 p1b p1x ib3 b2b1 b2b0 vdd 0 stage2
xb3 b_rp b_rn b3p b3n vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib4 b3b1 b3b0 vdd 0 stage3
xc3 c_inp c_inn c_rp c_rn vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib5 c3b1 c3b0 vdd 0 stage3
xc4 c_rp c_rn c4p c4n vrefp vrefn vcm vr5 vr3 p2 p2b p2e p2eb p2x p1 p1b p1x ib6 c4b1 c4b0 vdd 0 stage3

* START
* Nets inside a cell are named by schematic path in [[net ...]] marks, which
* tools/deck_bench.tcl turns into the names of the netlist simulated.
.ic v(a_rp)=0.9 v(a_rn)=0.9 v(xa1.xmdac.ctrl)=0.68 v([[net xa1.xmdac.xota.o1p]])=0.6 v([[net xa1.xmdac.xota.o1n]])=0.6
+ v(xa1.xmdac.pgp)=0.55 v(xa1.xmdac.pgn)=0.55
+ v(a2p)=0.9 v(a2n)=0.9 v(xa2.xmdac.ctrl)=0.68 v([[net xa2.xmdac.xota.o1p]])=0.6 v([[net xa2.xmdac.xota.o1n]])=0.6
+ v(xa2.xmdac.pgp)=0.55 v(xa2.xmdac.pgn)=0.55
+ v(b_rp)=0.9 v(b_rn)=0.9 v(xb2.xmdac.ctrl)=0.68 v([[net xb2.xmdac.xota.o1p]])=0.6 v([[net xb2.xmdac.xota.o1n]])=0.6
+ v(xb2.xmdac.pgp)=0.55 v(xb2.xmdac.pgn)=0.55
+ v(b3p)=0.9 v(b3n)=0.9 v(xb3.xmdac.ctrl)=0.68 v([[net xb3.xmdac.xota.o1p]])=0.6 v([[net xb3.xmdac.xota.o1n]])=0.6
+ v(xb3.xmdac.pgp)=0.55 v(xb3.xmdac.pgn)=0.55
+ v(c_rp)=0.9 v(c_rn)=0.9 v(xc3.xmdac.ctrl)=0.68 v([[net xc3.xmdac.xota.o1p]])=0.6 v([[net xc3.xmdac.xota.o1n]])=0.6
+ v(xc3.xmdac.pgp)=0.55 v(xc3.xmdac.pgn)=0.55
+ v(c4p)=0.9 v(c4n)=0.9 v(xc4.xmdac.ctrl)=0.68 v([[net xc4.xmdac.xota.o1p]])=0.6 v([[net xc4.xmdac.xota.o1n]])=0.6
+ v(xc4.xmdac.pgp)=0.55 v(xc4.xmdac.pgn)=0.55
+ v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU ran the stage block runs 1.4 to 1.6 times faster than the default sparse solver
option method=gear reltol=1e-4 klu
save a_rp a_rn b_rp b_rn c_rp c_rn p1e p2e
tran 0.1n 1.21u 0 0.5n

* COMMON MODE AT THE END OF THE LAST RESET BEFORE THE SAMPLES
set failed = 0
let cm_a = (v(a_rp) + v(a_rn)) / 2 - 0.9
let cm_b = (v(b_rp) + v(b_rn)) / 2 - 0.9
let cm_c = (v(c_rp) + v(c_rn)) / 2 - 0.9
meas tran cm_mdac1 find cm_a at=448n
meas tran cm_mdac2 find cm_b at=398n
meas tran cm_mdac3 find cm_c at=448n
if abs(cm_mdac1) > 10m | abs(cm_mdac2) > 10m | abs(cm_mdac3) > 10m
  echo "error: output common mode off vcm by more than 10 mV at the end of reset"
  set failed = 1
end

* RECORD
let residue_a = v(a_rp) - v(a_rn)
let residue_b = v(b_rp) - v(b_rn)
let residue_c = v(c_rp) - v(c_rn)
linearize p1e p2e residue_a residue_b residue_c
if $failed = 0
  wrdata fullscale.txt p1e p2e residue_a residue_b residue_c
  echo "375e-9 $&x0" > fullscale_inputs.txt
  echo "475e-9 $&x1" >> fullscale_inputs.txt
  echo "575e-9 $&x2" >> fullscale_inputs.txt
  echo "675e-9 $&x3" >> fullscale_inputs.txt
  echo "775e-9 $&x4" >> fullscale_inputs.txt
  echo "875e-9 $&x5" >> fullscale_inputs.txt
  echo "975e-9 $&x6" >> fullscale_inputs.txt
  echo "1075e-9 $&x7" >> fullscale_inputs.txt
end
rusage totalcputime
.endc
.end
