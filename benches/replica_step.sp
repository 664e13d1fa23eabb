step response of the replica bias loop that sets the CMFB control bias, every mdac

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
vinp inp_src 0 0.95
vinn inn_src 0 0.85
rinp inp_src inp 50
rinn inn_src inn 50

* trim code 8
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* CLOCK AND BIAS
* One full period, then p2 is held. The replica loop runs in both phases, so mdac1 and mdac3
* are stepped while they amplify and mdac2 while it samples.
vclk clk_src 0 pwl(0 0 1n {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd} 150n {vdd} 151n 0)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias

* DAC AT D = 0 AND IDLE DAC OF THE LOADS
rlo0 dan 0 1k
rlo1 danb vdd 1k
rhi0 dbp 0 1k
rhi1 dbpb vdd 1k
rl0 lz 0 1k
rl1 lzb vdd 1k

* CELLS AND THEIR LOADS
x1 inp inn o1p o1n o1p o1n vrefp vrefn vcm p1 p1b p1e p1eb p1x p2 p2b p2x p2 p2b dan danb dbp dbpb p2 p2b ib1 t3 t2 t1 t0 vdd 0 mdac1
x1load o1p o1n l1p l1n l1p l1n vrefp vrefn vcm p2 p2b p2e p2eb p2x p1 p1b p1x lz lzb lz lzb lz lzb lz lzb ib2 vdd 0 mdac2
x2 inp inn o2p o2n o2p o2n vrefp vrefn vcm p2 p2b p2e p2eb p2x p1 p1b p1x p1 p1b dan danb dbp dbpb p1 p1b ib3 vdd 0 mdac2
x2load o2p o2n l2p l2n l2p l2n vrefp vrefn vcm p1 p1b p1e p1eb p1x p2 p2b p2x lz lzb lz lzb lz lzb lz lzb ib4 vdd 0 mdac3
x3 inp inn o3p o3n o3p o3n vrefp vrefn vcm p1 p1b p1e p1eb p1x p2 p2b p2x p2 p2b dan danb dbp dbpb p2 p2b ib5 vdd 0 mdac3
x3load o3p o3n l3p l3n l3p l3n vrefp vrefn vcm p2 p2b p2e p2eb p2x p1 p1b p1x lz lzb lz lzb lz lzb lz lzb ib6 vdd 0 mdac3

* STEP
* A current step into the replica's first-stage output, up at 400 ns and back at 700 ns,
* which the loop cancels by moving vbcm.
.param step = 0.5u
istep1 0 [[net x1.xota.o1r]] pwl(0 0 400n 0 401n {step} 700n {step} 701n 0)
istep2 0 [[net x2.xota.o1r]] pwl(0 0 400n 0 401n {step} 700n {step} 701n 0)
istep3 0 [[net x3.xota.o1r]] pwl(0 0 400n 0 401n {step} 700n {step} 701n 0)

* START
* Nets inside a cell are named by schematic path in [[net ...]] marks, which
* tools/deck_bench.tcl turns into the names of the netlist simulated.
.ic v(o1p)=0.9 v(o1n)=0.9 v(x1.ctrl)=0.68 v([[net x1.xota.o1p]])=0.6 v([[net x1.xota.o1n]])=0.6 v(x1.pgp)=0.55 v(x1.pgn)=0.55
+ v(l1p)=0.9 v(l1n)=0.9 v(x1load.ctrl)=0.68 v([[net x1load.xota.o1p]])=0.6 v([[net x1load.xota.o1n]])=0.6
+ v(x1load.pgp)=0.55 v(x1load.pgn)=0.55
+ v(o2p)=0.9 v(o2n)=0.9 v(x2.ctrl)=0.68 v([[net x2.xota.o1p]])=0.6 v([[net x2.xota.o1n]])=0.6 v(x2.pgp)=0.55 v(x2.pgn)=0.55
+ v(l2p)=0.9 v(l2n)=0.9 v(x2load.ctrl)=0.68 v([[net x2load.xota.o1p]])=0.6 v([[net x2load.xota.o1n]])=0.6
+ v(x2load.pgp)=0.55 v(x2load.pgn)=0.55
+ v(o3p)=0.9 v(o3n)=0.9 v(x3.ctrl)=0.68 v([[net x3.xota.o1p]])=0.6 v([[net x3.xota.o1n]])=0.6 v(x3.pgp)=0.55 v(x3.pgn)=0.55
+ v(l3p)=0.9 v(l3n)=0.9 v(x3load.ctrl)=0.68 v([[net x3load.xota.o1p]])=0.6 v([[net x3load.xota.o1n]])=0.6
+ v(x3load.pgp)=0.55 v(x3load.pgn)=0.55
+ v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU ran the stage block runs 1.4 to 1.6 times faster than the default sparse solver
option method=gear reltol=1e-4 klu
save x1.vbcm x2.vbcm x3.vbcm
tran 0.1n 1u 0 0.2n
linearize x1.vbcm x2.vbcm x3.vbcm
wrdata replica.txt x1.vbcm x2.vbcm x3.vbcm
echo "400e-9 700e-9 1e-6" > replica_steps.txt
rusage totalcputime
.endc
.end
