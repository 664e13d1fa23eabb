stage-1 residue settling of mdac1 alone, ideal phases, bias and DAC selects, stage 2's sampling network as load

* Only mdac1 is drawn, so this bench holds no other cell of the project. The phases follow the
* clock generator's edges at tt, the DAC selects follow the sign of each sample, and the bias
* current is the lowest the bias cell gives at the locked corners (7.26 uA at ss_cold), so the
* amplifier is never biased higher than in the converter. stage1_settle in signoff/hompipe.toml
* holds the real clock generator, bias, references and stage 2 around the same extraction.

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

* INPUT
* As in stage1_settle: full scale of alternating sign, switched inside p2. Samples 0 to 3 take
* the normal period, 4 (positive) and 5 (negative) get the long amplify phases.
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

* BIAS
iib1 vdd ib1 7.26u
iib2 vdd ib2 7.26u

* PHASES
* clock(t) is 1 while the master clock is high (p1 side), with 0.5 ns edges. Each phase is a product of the clock
* at two delays: p1 rises 3.3 ns after the clock and falls 1.8 ns after it, the early phase
* falls 1 ns before its phase, the boosted phases rise 1.9 ns later and reach 1.66 vdd. A pwl
* function extrapolates its last segment, so each table ends on a flat one.
.func clock(t) {pwl(t, 0,1, 49.5n,1, 50n,0, 99.5n,0, 100n,1, 149.5n,1, 150n,0, 199.5n,0, 200n,1,
+ 249.5n,1, 250n,0, 299.5n,0, 300n,1, 349.5n,1, 350n,0, 399.5n,0, 400n,1, 449.5n,1, 450n,0,
+ 1479.5n,0, 1480n,1, 1529.5n,1, 1530n,0, 10u,0)}
.func high(t, a, b) {clock(t - a) * clock(t - b)}
.func low(t, a, b) {(1 - clock(t - a)) * (1 - clock(t - b))}
bp1 p1_i 0 v = {vdd} * high(time, 3.3n, 1.8n)
bp1b p1b_i 0 v = {vdd} * (1 - high(time, 3.3n, 1.8n))
bp1e p1e_i 0 v = {vdd} * high(time, 3.3n, 0.8n)
bp1eb p1eb_i 0 v = {vdd} * (1 - high(time, 3.3n, 0.8n))
bp1x p1x_i 0 v = {1.66 * vdd} * high(time, 5.2n, 1.8n)
bp2 p2_i 0 v = {vdd} * low(time, 3.3n, 1.8n)
bp2b p2b_i 0 v = {vdd} * (1 - low(time, 3.3n, 1.8n))
bp2e p2e_i 0 v = {vdd} * low(time, 3.3n, 0.8n)
bp2x p2x_i 0 v = {1.66 * vdd} * low(time, 5.2n, 1.8n)
rp1 p1_i p1 100
rp1b p1b_i p1b 100
rp1e p1e_i p1e 100
rp1eb p1eb_i p1eb 100
rp1x p1x_i p1x 100
rp2 p2_i p2 100
rp2b p2b_i p2b 100
rp2e p2e_i p2e 100
rp2x p2x_i p2x 100
cp2e p2e 0 30f

* DAC SELECTS
* decision(t) is 1 in the amplify phases that follow a positive sample: dap and dbp then
* follow p2, and dan and dbn after a negative one, as the stage logic gives for hi = lo.
.func decision(t) {pwl(t, 0,1, 149.5n,1, 150n,0, 249.5n,0, 250n,1, 349.5n,1, 350n,0, 449.5n,0,
+ 450n,1, 1529.5n,1, 1530n,0, 10u,0)}
bdap dap_i 0 v = {vdd} * low(time, 3.3n, 1.8n) * decision(time)
bdan dan_i 0 v = {vdd} * low(time, 3.3n, 1.8n) * (1 - decision(time))
bdapb dapb_i 0 v = {vdd} - v(dap_i)
bdanb danb_i 0 v = {vdd} - v(dan_i)
rdap dap_i dap 200
rdapb dapb_i dapb 200
rdan dan_i dan 200
rdanb danb_i danb 200

* STAGE 1
xmdac inp inn rp rn rp rn vrefp vrefn vcm p1 p1b p1e p1eb p1x p2 p2b p2x dap dapb dan danb
+ dap dapb dan danb ib1 t3 t2 t1 t0 vdd 0 mdac1

* STAGE 2'S SAMPLING NETWORK
* What stage 1 sees of stage 2 while it amplifies: the input switches, Cs halves and Cf of
* mdac2, its summing-node switch with the input-bias diode, and the gates of its input pair.
xmiap rp p2x sap 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmibp rp p2x sbp 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmifp rp p2x fp 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmian rn p2x san 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmibn rn p2x sbn 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmifn rn p2x fn 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcsap x2p sap sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
xcsbp x2p sbp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
xcfp x2p fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=28 mult=28
xcsan x2n san sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
xcsbn x2n sbn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
xcfn x2n fn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=28 mult=28
xmxp x2p p2e vbin2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxn x2n p2e vbin2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cgate_x2p x2p 0 100f
cgate_x2n x2n 0 100f
xmb0 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb5 vbin2 ib2 0 0 sky130_fd_pr__nfet_01v8 l=1 w=17.5 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xr0 vsr2 vdd 0 sky130_fd_pr__res_high_po w=0.35 l=8.1
xmxd vbin2 vbin2 vsr2 vsr2 sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmdx 0 vbin2 0 0 sky130_fd_pr__nfet_01v8 l=10 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* START
* Nets and devices inside mdac1 are named by schematic path in [[net ...]] and [[dev ...]]
* marks, which tools/deck_bench.tcl turns into the names of the netlist simulated.
.ic v(rp)=0.9 v(rn)=0.9 v(xmdac.ctrl)=0.68 v([[net xmdac.xota.o1p]])=0.6 v([[net xmdac.xota.o1n]])=0.6
+ v(xmdac.pgp)=0.55 v(xmdac.pgn)=0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU ran the stage block runs 1.4 to 1.6 times faster than the default sparse solver
option method=gear reltol=1e-4 klu
* The output devices, one name a drawn finger
set up_p_fingers = ( [[dev xmdac.xota.xmopp]] )
set up_n_fingers = ( [[dev xmdac.xota.xmopn]] )
set down_p_fingers = ( [[dev xmdac.xota.xmonp]] )
set down_n_fingers = ( [[dev xmdac.xota.xmonn]] )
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
