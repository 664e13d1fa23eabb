stage-1 residue settling and class-AB slewing after full-scale samples, stage 2 as load

* SUPPLY, REFERENCES AND INPUT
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

* Full scale of alternating sign, switched inside p2 so that every sample sees a settled input.
* Samples 0 to 3 take the normal period, 4 (positive) and 5 (negative) get the long amplify phases.
vinp inp_src 0 pwl(0 1.2 70n 1.2 71n 0.6 170n 0.6 171n 1.2 270n 1.2 271n 0.6 370n 0.6 371n 1.2
+ 1000n 1.2 1001n 0.6)
vinn inn_src 0 pwl(0 0.6 70n 0.6 71n 1.2 170n 1.2 171n 0.6 270n 0.6 271n 1.2 370n 1.2 371n 0.6
+ 1000n 0.6 1001n 1.2)
rinp inp_src inp 50
rinn inn_src inn 50

* trim code 8
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* CLOCK AND BIAS
* Four normal periods, then p2 is held for 1.03 us after samples 4 and 5.
vclk clk_src 0 pwl(0 {vdd} 49n {vdd} 50n 0 99n 0 100n {vdd} 149n {vdd} 150n 0 199n 0 200n {vdd}
+ 249n {vdd} 250n 0 299n 0 300n {vdd} 349n {vdd} 350n 0 399n 0 400n {vdd} 449n {vdd} 450n 0
+ 1479n 0 1480n {vdd} 1529n {vdd} 1530n 0)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias

* STAGES
.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice
xs1 inp inn rp rn vrefp vrefn vcm vr5 vr3 p1 p1b p1e p1eb p1x p2 p2b p2x ib1 t3 t2 t1 t0 s1b1 s1b0 vdd 0 stage1
xs2 rp rn r2p r2n vrefp vrefn vcm vr5 vr3 p2 p2b p2e p2eb p2x p1 p1b p1x ib2 s2b1 s2b0 vdd 0 stage2

* START
* Nets and devices inside a cell are named by schematic path in [[net ...]] and [[dev ...]]
* marks, which tools/deck_bench.tcl turns into the names of the netlist simulated.
.ic v(rp)=0.9 v(rn)=0.9 v(xs1.xmdac.ctrl)=0.68 v([[net xs1.xmdac.xota.o1p]])=0.6 v([[net xs1.xmdac.xota.o1n]])=0.6
+ v(xs1.xmdac.pgp)=0.55 v(xs1.xmdac.pgn)=0.55
+ v(r2p)=0.9 v(r2n)=0.9 v(xs2.xmdac.ctrl)=0.68 v([[net xs2.xmdac.xota.o1p]])=0.6 v([[net xs2.xmdac.xota.o1n]])=0.6
+ v(xs2.xmdac.pgp)=0.55 v(xs2.xmdac.pgn)=0.55
+ v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU ran the stage block runs 1.4 to 1.6 times faster than the default sparse solver
option method=gear reltol=1e-4 klu
* The output devices, one name a drawn finger
set up_p_fingers = ( [[dev xs1.xmdac.xota.xmopp]] )
set up_n_fingers = ( [[dev xs1.xmdac.xota.xmopn]] )
set down_p_fingers = ( [[dev xs1.xmdac.xota.xmonp]] )
set down_n_fingers = ( [[dev xs1.xmdac.xota.xmonn]] )
save rp rn p2 p2e
foreach d $up_p_fingers $up_n_fingers $down_p_fingers $down_n_fingers
  save @{$d}[id]
end
tran 0.05n 2.56u 0 0.5n

* COMMON MODE BEFORE THE LONG PHASES
let cm = (v(rp) + v(rn)) / 2 - 0.9
meas tran cm_err find cm at=448n
set failed = 0
if abs(cm_err) > 10m
  echo "error: output common mode $&cm_err V off vcm at the end of reset"
  set failed = 1
end

* RECORD
* The output devices' currents go to the record, where the post script takes the class-AB
* ratio on the side that slews in each long phase.
let vres = v(rp) - v(rn)
let up_p = 0
foreach d $up_p_fingers
  let up_p = up_p + @{$d}[id]
end
let up_p = abs(up_p)
let up_n = 0
foreach d $up_n_fingers
  let up_n = up_n + @{$d}[id]
end
let up_n = abs(up_n)
let down_p = 0
foreach d $down_p_fingers
  let down_p = down_p + @{$d}[id]
end
let down_p = abs(down_p)
let down_n = 0
foreach d $down_n_fingers
  let down_n = down_n + @{$d}[id]
end
let down_n = abs(down_n)
linearize p2 p2e vres up_p up_n down_p down_n
if $failed = 0
  wrdata settle.txt p2 p2e vres up_p up_n down_p down_n
end
rusage totalcputime
.endc
.end
