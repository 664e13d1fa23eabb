CMFB recovery of every mdac cell from either rail within one reset phase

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
vin in_src 0 0.9
rinp in_src inp 50
rinn in_src inn 50
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* CLOCK AND BIAS
* One normal period, then the outputs are forced to vdd in the second amplify phase and to
* ground in the third, each followed by one reset phase.
vclk clk_src 0 pwl(0 0 1n {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd}
+ 250n {vdd} 251n 0 300n 0 301n {vdd} 350n {vdd} 351n 0)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias

* DAC AT D = 0
rlo0 dan 0 1k
rlo1 danb vdd 1k
rhi0 dbp 0 1k
rhi1 dbpb vdd 1k
rl0 lz 0 1k
rl1 lzb vdd 1k

* RAIL SWITCHES
vforceh fh 0 pwl(0 {vdd} 152n {vdd} 153n 0 198n 0 199n {vdd})
vforcel fl 0 pwl(0 0 252n 0 253n {vdd} 298n {vdd} 299n 0)

* MDAC1 WITH ITS NEXT STAGE
xmdac1 inp inn o1p o1n o1p o1n vrefp vrefn vcm p1 p1b p1e p1eb p1x p2 p2b p2x p2 p2b dan danb dbp dbpb p2 p2b ib1 t3 t2 t1 t0 vdd 0 mdac1
xload1 o1p o1n l1p l1n l1p l1n vrefp vrefn vcm p2 p2b p2e p2eb p2x p1 p1b p1x lz lzb lz lzb lz lzb lz lzb ib4 vdd 0 mdac2
xhi1p o1p fh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=10 ad=5.8 as=5.8 pd=42 ps=42
xlo1p o1p fl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=2.9 as=2.9 pd=22 ps=22
xhi1n o1n fh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=10 ad=5.8 as=5.8 pd=42 ps=42
xlo1n o1n fl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=2.9 as=2.9 pd=22 ps=22

* MDAC2 WITH ITS NEXT STAGE
xmdac2 inp inn o2p o2n o2p o2n vrefp vrefn vcm p1 p1b p1e p1eb p1x p2 p2b p2x p2 p2b dan danb dbp dbpb p2 p2b ib2 vdd 0 mdac2
xload2 o2p o2n l2p l2n l2p l2n vrefp vrefn vcm p2 p2b p2e p2eb p2x p1 p1b p1x lz lzb lz lzb lz lzb lz lzb ib5 vdd 0 mdac3
xhi2p o2p fh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=10 ad=5.8 as=5.8 pd=42 ps=42
xlo2p o2p fl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=2.9 as=2.9 pd=22 ps=22
xhi2n o2n fh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=10 ad=5.8 as=5.8 pd=42 ps=42
xlo2n o2n fl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=2.9 as=2.9 pd=22 ps=22

* MDAC3 WITH ITS NEXT STAGE
xmdac3 inp inn o3p o3n o3p o3n vrefp vrefn vcm p1 p1b p1e p1eb p1x p2 p2b p2x p2 p2b dan danb dbp dbpb p2 p2b ib3 vdd 0 mdac3
xload3 o3p o3n l3p l3n l3p l3n vrefp vrefn vcm p2 p2b p2e p2eb p2x p1 p1b p1x lz lzb lz lzb lz lzb lz lzb ib6 vdd 0 mdac3
xhi3p o3p fh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=10 ad=5.8 as=5.8 pd=42 ps=42
xlo3p o3p fl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=2.9 as=2.9 pd=22 ps=22
xhi3n o3n fh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=10 ad=5.8 as=5.8 pd=42 ps=42
xlo3n o3n fl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10 ad=2.9 as=2.9 pd=22 ps=22

* START
* Nets inside a cell are named by schematic path in [[net ...]] marks, which
* tools/deck_bench.tcl turns into the names of the netlist simulated.
.ic v(o1p)=0.9 v(o1n)=0.9 v(xmdac1.ctrl)=0.68 v([[net xmdac1.xota.o1p]])=0.6 v([[net xmdac1.xota.o1n]])=0.6 v(xmdac1.pgp)=0.55 v(xmdac1.pgn)=0.55
+ v(l1p)=0.9 v(l1n)=0.9 v(xload1.ctrl)=0.68 v([[net xload1.xota.o1p]])=0.6 v([[net xload1.xota.o1n]])=0.6 v(xload1.pgp)=0.55 v(xload1.pgn)=0.55
+ v(o2p)=0.9 v(o2n)=0.9 v(xmdac2.ctrl)=0.68 v([[net xmdac2.xota.o1p]])=0.6 v([[net xmdac2.xota.o1n]])=0.6 v(xmdac2.pgp)=0.55 v(xmdac2.pgn)=0.55
+ v(l2p)=0.9 v(l2n)=0.9 v(xload2.ctrl)=0.68 v([[net xload2.xota.o1p]])=0.6 v([[net xload2.xota.o1n]])=0.6 v(xload2.pgp)=0.55 v(xload2.pgn)=0.55
+ v(o3p)=0.9 v(o3n)=0.9 v(xmdac3.ctrl)=0.68 v([[net xmdac3.xota.o1p]])=0.6 v([[net xmdac3.xota.o1n]])=0.6 v(xmdac3.pgp)=0.55 v(xmdac3.pgn)=0.55
+ v(l3p)=0.9 v(l3n)=0.9 v(xload3.ctrl)=0.68 v([[net xload3.xota.o1p]])=0.6 v([[net xload3.xota.o1n]])=0.6 v(xload3.pgp)=0.55 v(xload3.pgn)=0.55
+ v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
* KLU ran the stage block runs 1.4 to 1.6 times faster than the default sparse solver
option method=gear klu
save vcm o1p o1n o2p o2n o3p o3n
tran 0.1n 352n 0 0.25n
* The figure is the largest output common-mode error at the end of the three reset phases:
* after start-up (149 ns), after the pull to the high rail (249 ns) and to the low rail (349 ns).
let worst = 0
let cm1 = ((v(o1p) + v(o1n)) / 2 - v(vcm)) * 1000
meas tran start_1 find cm1 at=149n
meas tran err_mdac1_high_mv find cm1 at=249n
meas tran err_mdac1_low_mv find cm1 at=349n
let worst = max(worst, max(abs(start_1), max(abs(err_mdac1_high_mv), abs(err_mdac1_low_mv))))
let cm2 = ((v(o2p) + v(o2n)) / 2 - v(vcm)) * 1000
meas tran start_2 find cm2 at=149n
meas tran err_mdac2_high_mv find cm2 at=249n
meas tran err_mdac2_low_mv find cm2 at=349n
let worst = max(worst, max(abs(start_2), max(abs(err_mdac2_high_mv), abs(err_mdac2_low_mv))))
let cm3 = ((v(o3p) + v(o3n)) / 2 - v(vcm)) * 1000
meas tran start_3 find cm3 at=149n
meas tran err_mdac3_high_mv find cm3 at=249n
meas tran err_mdac3_low_mv find cm3 at=349n
let worst = max(worst, max(abs(start_3), max(abs(err_mdac3_high_mv), abs(err_mdac3_low_mv))))

* FIGURES
echo "mdac1_high_mv = $&err_mdac1_high_mv"
echo "mdac1_low_mv = $&err_mdac1_low_mv"
echo "mdac2_high_mv = $&err_mdac2_high_mv"
echo "mdac2_low_mv = $&err_mdac2_low_mv"
echo "mdac3_high_mv = $&err_mdac3_high_mv"
echo "mdac3_low_mv = $&err_mdac3_low_mv"
echo "error_mv = $&worst"
rusage totalcputime
.endc
.end
