stage-1 loop gain in a held amplify phase, Tian probe between the amplifier outputs and Cf

.param vin_dm=0.2 avd=0 avc=0 aid=0 aic=0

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
vinp inp_src 0 {0.9 + vin_dm / 2}
vinn inn_src 0 {0.9 - vin_dm / 2}
rinp inp_src inp 50
rinn inn_src inn 50
* trim code 8
rt3 t3 vdd 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* CLOCK AND BIAS
* One full period refreshes both CMFB sense sets, then the bench clock stops after the
* second reset phase, so the amplify phase is held.
vclk clk_src 0 pwl(0 0 1n {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd} 150n {vdd} 151n 0)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias

* DAC AT D = 0
* Half a goes to vrefp and half b to vrefn on the p side, as stagelogic gives for hi = 0 and lo = 1.
rlo0 dan 0 1k
rlo1 danb vdd 1k
rhi0 dbp 0 1k
rhi1 dbpb vdd 1k

* STAGE UNDER TEST
xdut inp inn op on rp rn vrefp vrefn vcm p1 p1b p1e p1eb p1x p2 p2b p2x p2 p2b dan danb dbp dbpb p2 p2b ib1 t3 t2 t1 t0 vdd 0 mdac1

* NEXT STAGE AS LOAD
* It samples while this stage amplifies, its DAC idle.
rl0 lz 0 1k
rl1 lzb vdd 1k
xload op on lop lon lop lon vrefp vrefn vcm p2 p2b p2e p2eb p2x p1 p1b p1x lz lzb lz lzb lz lzb lz lzb ib2 vdd 0 mdac2

* TIAN PROBE
* The series sources sit between op and mp, the current sources inject into mp, and the
* zero-volt sources vmp and vmn read the current that enters the feedback side (rp, rn).
* Differential: va = v(op) - v(on), vb = v(rp) - v(rn), ia and ib are half the difference of
* the two sides. Common mode: va and vb are the side averages, ia and ib half the sums.
vtp0 sp0 op sin(0 {avc + avd / 2} 4Meg 155n)
vtn0 sn0 on sin(0 {avc - avd / 2} 4Meg 155n)
vtp1 sp1 sp0 sin(0 {avc + avd / 2} 12Meg 155n)
vtn1 sn1 sn0 sin(0 {avc - avd / 2} 12Meg 155n)
vtp2 sp2 sp1 sin(0 {avc + avd / 2} 20Meg 155n)
vtn2 sn2 sn1 sin(0 {avc - avd / 2} 20Meg 155n)
vtp3 sp3 sp2 sin(0 {avc + avd / 2} 28Meg 155n)
vtn3 sn3 sn2 sin(0 {avc - avd / 2} 28Meg 155n)
vtp4 sp4 sp3 sin(0 {avc + avd / 2} 36Meg 155n)
vtn4 sn4 sn3 sin(0 {avc - avd / 2} 36Meg 155n)
vtp5 sp5 sp4 sin(0 {avc + avd / 2} 44Meg 155n)
vtn5 sn5 sn4 sin(0 {avc - avd / 2} 44Meg 155n)
vtp6 sp6 sp5 sin(0 {avc + avd / 2} 52Meg 155n)
vtn6 sn6 sn5 sin(0 {avc - avd / 2} 52Meg 155n)
vtp7 sp7 sp6 sin(0 {avc + avd / 2} 60Meg 155n)
vtn7 sn7 sn6 sin(0 {avc - avd / 2} 60Meg 155n)
vtp8 sp8 sp7 sin(0 {avc + avd / 2} 72Meg 155n)
vtn8 sn8 sn7 sin(0 {avc - avd / 2} 72Meg 155n)
vtp9 sp9 sp8 sin(0 {avc + avd / 2} 80Meg 155n)
vtn9 sn9 sn8 sin(0 {avc - avd / 2} 80Meg 155n)
vtp10 sp10 sp9 sin(0 {avc + avd / 2} 100Meg 155n)
vtn10 sn10 sn9 sin(0 {avc - avd / 2} 100Meg 155n)
vtp11 sp11 sp10 sin(0 {avc + avd / 2} 120Meg 155n)
vtn11 sn11 sn10 sin(0 {avc - avd / 2} 120Meg 155n)
vtp12 sp12 sp11 sin(0 {avc + avd / 2} 160Meg 155n)
vtn12 sn12 sn11 sin(0 {avc - avd / 2} 160Meg 155n)
vtp13 sp13 sp12 sin(0 {avc + avd / 2} 200Meg 155n)
vtn13 sn13 sn12 sin(0 {avc - avd / 2} 200Meg 155n)
vtp14 mp sp13 sin(0 {avc + avd / 2} 300Meg 155n)
vtn14 mn sn13 sin(0 {avc - avd / 2} 300Meg 155n)
itp0 0 mp sin(0 {aic + aid / 2} 4Meg 155n)
itn0 0 mn sin(0 {aic - aid / 2} 4Meg 155n)
itp1 0 mp sin(0 {aic + aid / 2} 12Meg 155n)
itn1 0 mn sin(0 {aic - aid / 2} 12Meg 155n)
itp2 0 mp sin(0 {aic + aid / 2} 20Meg 155n)
itn2 0 mn sin(0 {aic - aid / 2} 20Meg 155n)
itp3 0 mp sin(0 {aic + aid / 2} 28Meg 155n)
itn3 0 mn sin(0 {aic - aid / 2} 28Meg 155n)
itp4 0 mp sin(0 {aic + aid / 2} 36Meg 155n)
itn4 0 mn sin(0 {aic - aid / 2} 36Meg 155n)
itp5 0 mp sin(0 {aic + aid / 2} 44Meg 155n)
itn5 0 mn sin(0 {aic - aid / 2} 44Meg 155n)
itp6 0 mp sin(0 {aic + aid / 2} 52Meg 155n)
itn6 0 mn sin(0 {aic - aid / 2} 52Meg 155n)
itp7 0 mp sin(0 {aic + aid / 2} 60Meg 155n)
itn7 0 mn sin(0 {aic - aid / 2} 60Meg 155n)
itp8 0 mp sin(0 {aic + aid / 2} 72Meg 155n)
itn8 0 mn sin(0 {aic - aid / 2} 72Meg 155n)
itp9 0 mp sin(0 {aic + aid / 2} 80Meg 155n)
itn9 0 mn sin(0 {aic - aid / 2} 80Meg 155n)
itp10 0 mp sin(0 {aic + aid / 2} 100Meg 155n)
itn10 0 mn sin(0 {aic - aid / 2} 100Meg 155n)
itp11 0 mp sin(0 {aic + aid / 2} 120Meg 155n)
itn11 0 mn sin(0 {aic - aid / 2} 120Meg 155n)
itp12 0 mp sin(0 {aic + aid / 2} 160Meg 155n)
itn12 0 mn sin(0 {aic - aid / 2} 160Meg 155n)
itp13 0 mp sin(0 {aic + aid / 2} 200Meg 155n)
itn13 0 mn sin(0 {aic - aid / 2} 200Meg 155n)
itp14 0 mp sin(0 {aic + aid / 2} 300Meg 155n)
itn14 0 mn sin(0 {aic - aid / 2} 300Meg 155n)
vmp mp rp 0
vmn mn rn 0

* START
.ic v(op)=0.9 v(on)=0.9 v(rp)=0.9 v(rn)=0.9 v(xdut.ctrl)=0.68
+ v(xdut.xota.o1p)=0.6 v(xdut.xota.o1n)=0.6 v(xdut.pgp)=0.55 v(xdut.pgn)=0.55
+ v(lop)=0.9 v(lon)=0.9 v(xload.ctrl)=0.68
+ v(xload.xota.o1p)=0.6 v(xload.xota.o1n)=0.6 v(xload.pgp)=0.55 v(xload.pgn)=0.55
+ v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
set failed = 0

* RUNS
alterparam avd=0
alterparam aid=0
alterparam avc=0
alterparam aic=0
alterparam avd=2m
alterparam vin_dm=0.2
reset
save op on rp rn xdut.xp xdut.xn i(vtp0) i(vtn0) i(vmp) i(vmn) @m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmcd.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmcd.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmcm.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmcm.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmcc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmcc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xota.xmin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xota.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xota.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xota.xmncp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmncp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmncn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmncn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmnsp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmnsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmnsn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmnsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmonp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xota.xmonp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xota.xmonn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xota.xmonn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xota.xmopp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmopp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmopn.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmopn.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmb0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmb0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmb0c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmb0c.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmbp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmbp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmbpc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xmbpc.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xota.xmb2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmb2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmb3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmb3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmb5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmb5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmb6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmb6.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmb7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmb7.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmrt.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmrt.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmrcm.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmrcm.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmrcc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmrcc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmri.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xmri.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xota.xmrpc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xmrpc.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xota.xmrnc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmrnc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmrns.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xota.xmrns.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmron.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xota.xmron.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xota.xmrop.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xota.xmrop.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.25n 0.65u 0 0.25n
let hold = 52n
let cm_reset = (v(op) + v(on)) / 2 - 0.9
meas tran cm_err find cm_reset at=149n
if abs(cm_err) > 10m
  echo "error: output common mode $&cm_err V off vcm at the end of reset"
  set failed = 1
end
let margin = 10
let m_mt = abs(@m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mt find m_mt at=149n
meas tran mh_mt min m_mt from=0.3u to=0.65u
let margin = min(margin, min(mr_mt, mh_mt))
let m_mcd = abs(@m.xdut.xota.xmcd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmcd.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mcd find m_mcd at=149n
meas tran mh_mcd min m_mcd from=0.3u to=0.65u
let margin = min(margin, min(mr_mcd, mh_mcd))
let m_mcm = abs(@m.xdut.xota.xmcm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmcm.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mcm find m_mcm at=149n
meas tran mh_mcm min m_mcm from=0.3u to=0.65u
let margin = min(margin, min(mr_mcm, mh_mcm))
let m_mcc = abs(@m.xdut.xota.xmcc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmcc.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mcc find m_mcc at=149n
meas tran mh_mcc min m_mcc from=0.3u to=0.65u
let margin = min(margin, min(mr_mcc, mh_mcc))
let m_mip = abs(@m.xdut.xota.xmip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran mr_mip find m_mip at=149n
meas tran mh_mip min m_mip from=0.3u to=0.65u
let margin = min(margin, min(mr_mip, mh_mip))
let m_min = abs(@m.xdut.xota.xmin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran mr_min find m_min at=149n
meas tran mh_min min m_min from=0.3u to=0.65u
let margin = min(margin, min(mr_min, mh_min))
let m_mpcp = abs(@m.xdut.xota.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran mr_mpcp find m_mpcp at=149n
meas tran mh_mpcp min m_mpcp from=0.3u to=0.65u
let margin = min(margin, min(mr_mpcp, mh_mpcp))
let m_mpcn = abs(@m.xdut.xota.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran mr_mpcn find m_mpcn at=149n
meas tran mh_mpcn min m_mpcn from=0.3u to=0.65u
let margin = min(margin, min(mr_mpcn, mh_mpcn))
let m_mncp = abs(@m.xdut.xota.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mncp find m_mncp at=149n
meas tran mh_mncp min m_mncp from=0.3u to=0.65u
let margin = min(margin, min(mr_mncp, mh_mncp))
let m_mncn = abs(@m.xdut.xota.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmncn.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mncn find m_mncn at=149n
meas tran mh_mncn min m_mncn from=0.3u to=0.65u
let margin = min(margin, min(mr_mncn, mh_mncn))
let m_mnsp = abs(@m.xdut.xota.xmnsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmnsp.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mnsp find m_mnsp at=149n
meas tran mh_mnsp min m_mnsp from=0.3u to=0.65u
let margin = min(margin, min(mr_mnsp, mh_mnsp))
let m_mnsn = abs(@m.xdut.xota.xmnsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmnsn.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mnsn find m_mnsn at=149n
meas tran mh_mnsn min m_mnsn from=0.3u to=0.65u
let margin = min(margin, min(mr_mnsn, mh_mnsn))
let m_monp = abs(@m.xdut.xota.xmonp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmonp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran mr_monp find m_monp at=149n
meas tran mh_monp min m_monp from=0.3u to=0.65u
let margin = min(margin, min(mr_monp, mh_monp))
let m_monn = abs(@m.xdut.xota.xmonn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmonn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran mr_monn find m_monn at=149n
meas tran mh_monn min m_monn from=0.3u to=0.65u
let margin = min(margin, min(mr_monn, mh_monn))
let m_mopp = abs(@m.xdut.xota.xmopp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmopp.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mopp find m_mopp at=149n
meas tran mh_mopp min m_mopp from=0.3u to=0.65u
let margin = min(margin, min(mr_mopp, mh_mopp))
let m_mopn = abs(@m.xdut.xota.xmopn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmopn.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mopn find m_mopn at=149n
meas tran mh_mopn min m_mopn from=0.3u to=0.65u
let margin = min(margin, min(mr_mopn, mh_mopn))
let m_mb0 = abs(@m.xdut.xota.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mb0 find m_mb0 at=149n
meas tran mh_mb0 min m_mb0 from=0.3u to=0.65u
let margin = min(margin, min(mr_mb0, mh_mb0))
let m_mb0c = abs(@m.xdut.xota.xmb0c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmb0c.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mb0c find m_mb0c at=149n
meas tran mh_mb0c min m_mb0c from=0.3u to=0.65u
let margin = min(margin, min(mr_mb0c, mh_mb0c))
let m_mb1 = abs(@m.xdut.xota.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mb1 find m_mb1 at=149n
meas tran mh_mb1 min m_mb1 from=0.3u to=0.65u
let margin = min(margin, min(mr_mb1, mh_mb1))
let m_mbp = abs(@m.xdut.xota.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmbp.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mbp find m_mbp at=149n
meas tran mh_mbp min m_mbp from=0.3u to=0.65u
let margin = min(margin, min(mr_mbp, mh_mbp))
let m_mbpc = abs(@m.xdut.xota.xmbpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmbpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran mr_mbpc find m_mbpc at=149n
meas tran mh_mbpc min m_mbpc from=0.3u to=0.65u
let margin = min(margin, min(mr_mbpc, mh_mbpc))
let m_mb2 = abs(@m.xdut.xota.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mb2 find m_mb2 at=149n
meas tran mh_mb2 min m_mb2 from=0.3u to=0.65u
let margin = min(margin, min(mr_mb2, mh_mb2))
let m_mb3 = abs(@m.xdut.xota.xmb3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmb3.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mb3 find m_mb3 at=149n
meas tran mh_mb3 min m_mb3 from=0.3u to=0.65u
let margin = min(margin, min(mr_mb3, mh_mb3))
let m_mb5 = abs(@m.xdut.xota.xmb5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmb5.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mb5 find m_mb5 at=149n
meas tran mh_mb5 min m_mb5 from=0.3u to=0.65u
let margin = min(margin, min(mr_mb5, mh_mb5))
let m_mb6 = abs(@m.xdut.xota.xmb6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmb6.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mb6 find m_mb6 at=149n
meas tran mh_mb6 min m_mb6 from=0.3u to=0.65u
let margin = min(margin, min(mr_mb6, mh_mb6))
let m_mb7 = abs(@m.xdut.xota.xmb7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmb7.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mb7 find m_mb7 at=149n
meas tran mh_mb7 min m_mb7 from=0.3u to=0.65u
let margin = min(margin, min(mr_mb7, mh_mb7))
let m_mrt = abs(@m.xdut.xota.xmrt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmrt.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mrt find m_mrt at=149n
meas tran mh_mrt min m_mrt from=0.3u to=0.65u
let margin = min(margin, min(mr_mrt, mh_mrt))
let m_mrcm = abs(@m.xdut.xota.xmrcm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmrcm.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mrcm find m_mrcm at=149n
meas tran mh_mrcm min m_mrcm from=0.3u to=0.65u
let margin = min(margin, min(mr_mrcm, mh_mrcm))
let m_mrcc = abs(@m.xdut.xota.xmrcc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmrcc.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mrcc find m_mrcc at=149n
meas tran mh_mrcc min m_mrcc from=0.3u to=0.65u
let margin = min(margin, min(mr_mrcc, mh_mrcc))
let m_mri = abs(@m.xdut.xota.xmri.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmri.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran mr_mri find m_mri at=149n
meas tran mh_mri min m_mri from=0.3u to=0.65u
let margin = min(margin, min(mr_mri, mh_mri))
let m_mrpc = abs(@m.xdut.xota.xmrpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmrpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran mr_mrpc find m_mrpc at=149n
meas tran mh_mrpc min m_mrpc from=0.3u to=0.65u
let margin = min(margin, min(mr_mrpc, mh_mrpc))
let m_mrnc = abs(@m.xdut.xota.xmrnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmrnc.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mrnc find m_mrnc at=149n
meas tran mh_mrnc min m_mrnc from=0.3u to=0.65u
let margin = min(margin, min(mr_mrnc, mh_mrnc))
let m_mrns = abs(@m.xdut.xota.xmrns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xota.xmrns.msky130_fd_pr__nfet_01v8[vdsat])
meas tran mr_mrns find m_mrns at=149n
meas tran mh_mrns min m_mrns from=0.3u to=0.65u
let margin = min(margin, min(mr_mrns, mh_mrns))
let m_mron = abs(@m.xdut.xota.xmron.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xota.xmron.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran mr_mron find m_mron at=149n
meas tran mh_mron min m_mron from=0.3u to=0.65u
let margin = min(margin, min(mr_mron, mh_mron))
let m_mrop = abs(@m.xdut.xota.xmrop.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xmrop.msky130_fd_pr__pfet_01v8[vdsat])
meas tran mr_mrop find m_mrop at=149n
meas tran mh_mrop min m_mrop from=0.3u to=0.65u
let margin = min(margin, min(mr_mrop, mh_mrop))
let vdsat_margin_mv = margin * 1000
set vdsat_margin_mv = "$&vdsat_margin_mv"
* i(vtp0) flows from the probe into op, so the current into the probe is its negative
let va = v(op) - v(on)
let vb = v(rp) - v(rn)
let ia = -(i(vtp0) - i(vtn0)) / 2
let ib = (i(vmp) - i(vmn)) / 2
let vx = v(xdut.xp) - v(xdut.xn)
let vo = v(op) - v(on)
meas tran vx_dm avg vx from=0.4u to=0.65u
meas tran vo_dm avg vo from=0.4u to=0.65u
set vx_dm = "$&vx_dm"
set vo_dm = "$&vo_dm"
linearize va vb ia ib
wrdata loop_dm_v.txt va vb ia ib
destroy all

alterparam avd=0
alterparam aid=0
alterparam avc=0
alterparam aic=0
alterparam aid=20u
alterparam vin_dm=0.2
reset
save op on rp rn xdut.xp xdut.xn i(vtp0) i(vtn0) i(vmp) i(vmn) 
tran 0.25n 0.65u 0 0.25n
let hold = 52n
let cm_reset = (v(op) + v(on)) / 2 - 0.9
meas tran cm_err find cm_reset at=149n
if abs(cm_err) > 10m
  echo "error: output common mode $&cm_err V off vcm at the end of reset"
  set failed = 1
end
* i(vtp0) flows from the probe into op, so the current into the probe is its negative
let va = v(op) - v(on)
let vb = v(rp) - v(rn)
let ia = -(i(vtp0) - i(vtn0)) / 2
let ib = (i(vmp) - i(vmn)) / 2
linearize va vb ia ib
wrdata loop_dm_i.txt va vb ia ib
destroy all

alterparam avd=0
alterparam aid=0
alterparam avc=0
alterparam aic=0
alterparam avc=2m
alterparam vin_dm=-0.2
reset
save op on rp rn xdut.xp xdut.xn i(vtp0) i(vtn0) i(vmp) i(vmn) 
tran 0.25n 0.65u 0 0.25n
let hold = 52n
let cm_reset = (v(op) + v(on)) / 2 - 0.9
meas tran cm_err find cm_reset at=149n
if abs(cm_err) > 10m
  echo "error: output common mode $&cm_err V off vcm at the end of reset"
  set failed = 1
end
let va = (v(op) + v(on)) / 2
let vb = (v(rp) + v(rn)) / 2
let ia = -(i(vtp0) + i(vtn0)) / 2
let ib = (i(vmp) + i(vmn)) / 2
let vx = v(xdut.xp) - v(xdut.xn)
let vo = v(op) - v(on)
meas tran vx_cm avg vx from=0.4u to=0.65u
meas tran vo_cm avg vo from=0.4u to=0.65u
set vx_cm = "$&vx_cm"
set vo_cm = "$&vo_cm"
linearize va vb ia ib
wrdata loop_cm_v.txt va vb ia ib
destroy all

alterparam avd=0
alterparam aid=0
alterparam avc=0
alterparam aic=0
alterparam aic=20u
alterparam vin_dm=-0.2
reset
save op on rp rn xdut.xp xdut.xn i(vtp0) i(vtn0) i(vmp) i(vmn) 
tran 0.25n 0.65u 0 0.25n
let hold = 52n
let cm_reset = (v(op) + v(on)) / 2 - 0.9
meas tran cm_err find cm_reset at=149n
if abs(cm_err) > 10m
  echo "error: output common mode $&cm_err V off vcm at the end of reset"
  set failed = 1
end
let va = (v(op) + v(on)) / 2
let vb = (v(rp) + v(rn)) / 2
let ia = -(i(vtp0) + i(vtn0)) / 2
let ib = (i(vmp) + i(vmn)) / 2
linearize va vb ia ib
wrdata loop_cm_i.txt va vb ia ib
destroy all

echo "0.4e-6 0.65e-6" > loop_tones.txt
echo "4e6" >> loop_tones.txt
echo "12e6" >> loop_tones.txt
echo "20e6" >> loop_tones.txt
echo "28e6" >> loop_tones.txt
echo "36e6" >> loop_tones.txt
echo "44e6" >> loop_tones.txt
echo "52e6" >> loop_tones.txt
echo "60e6" >> loop_tones.txt
echo "72e6" >> loop_tones.txt
echo "80e6" >> loop_tones.txt
echo "100e6" >> loop_tones.txt
echo "120e6" >> loop_tones.txt
echo "160e6" >> loop_tones.txt
echo "200e6" >> loop_tones.txt
echo "300e6" >> loop_tones.txt

* FIGURES
let gain = abs(($vo_dm - $vo_cm) / ($vx_dm - $vx_cm))
let dc_gain_db = 20 * log10(gain)
if $failed = 0
  echo "dc_gain_db = $&dc_gain_db"
  echo "vdsat_margin_mv = $vdsat_margin_mv"
end
rusage totalcputime
.endc
.end
