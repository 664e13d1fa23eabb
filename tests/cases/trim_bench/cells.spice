* Ideal stand-ins for the cells of the trim bench, a test fixture for the bench's own code.
* Stage 1 has a jump gain of 2 (1 + (fixture_error + fixture_step (code - 8)) / 100) and
* comparators that switch fixture_offset above their thresholds. The clock copies the
* transistor clkgen's timing at tt.
.subckt clkgen clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd vss
vp1 p1 vss pulse(0 1.8 4.6n 0.3n 0.3n 47.1n 100n)
vp1e p1e vss pulse(0 1.8 4.6n 0.3n 0.3n 46.5n 100n)
vp1x p1x vss pulse(0 3.4 4.6n 0.3n 0.3n 47.1n 100n)
vp2 p2 vss pulse(0 1.8 54.2n 0.3n 0.3n 48.1n 100n)
vp2e p2e vss pulse(0 1.8 53.7n 0.3n 0.3n 47.8n 100n)
vp2x p2x vss pulse(0 3.4 54.2n 0.3n 0.3n 48.1n 100n)
* nodes that the bench's .ic names
rvddh vddh vss 1meg
rta ta vss 1meg
rtb tb vss 1meg
vdig clk_dig vss pulse(0 1.8 70n 0.3n 0.3n 20n 100n)
bp1b p1b vss v = 1.8 - v(p1)
bp1eb p1eb vss v = 1.8 - v(p1e)
bp2b p2b vss v = 1.8 - v(p2)
bp2eb p2eb vss v = 1.8 - v(p2e)
.ends

.subckt refnet vrefp vrefn vcm vr2 vr3 vr4 vr5 vr6 vdd vss
r1 vrefn vr1 7.5k
r2 vr1 vr2 7.5k
r3 vr2 vr3 7.5k
r4 vr3 vr4 7.5k
r5 vr4 vr5 7.5k
r6 vr5 vr6 7.5k
r7 vr6 vr7 7.5k
r8 vr7 vrefp 7.5k
c2 vr2 vss 2p
c3 vr3 vss 2p
c4 vr4 vss 2p
c5 vr5 vss 2p
c6 vr6 vss 2p
cp vrefp vss 20p
cn vrefn vss 20p
cc vcm vss 20p
.ends

.subckt comparator inp inn refp refn clk q qb vdd vss
bd d vss v = (v(inp)-v(inn) > v(refp)-v(refn) + fixture_offset) ? v(vdd) : 0
s1 d m vss clk swlow
cm m vss 10f
bm mb vss v = v(m)
s2 mb q clk vss swhigh
cq q vss 10f
bqb qb vss v = v(vdd) - v(q)
.model swhigh sw vt=0.9 vh=0.05 ron=100 roff=1e12
.model swlow sw vt=-0.9 vh=0.05 ron=100 roff=1e12
.ends

.subckt stagelogic hi lo pa dap dapb dan danb dbp dbpb dbn dbnb b1 b0 vdd vss
bb1 b1 vss v = (v(hi) > 0.9 && v(lo) > 0.9) ? v(vdd) : 0
bb0 b0 vss v = ((v(hi) > 0.9) != (v(lo) > 0.9)) ? v(vdd) : 0
bdap dap vss v = (v(pa) > 0.9 && v(lo) > 0.9) ? v(vdd) : 0
bdbp dbp vss v = (v(pa) > 0.9 && v(hi) > 0.9) ? v(vdd) : 0
bdan dan vss v = (v(pa) > 0.9 && v(lo) < 0.9) ? v(vdd) : 0
bdbn dbn vss v = (v(pa) > 0.9 && v(hi) < 0.9) ? v(vdd) : 0
bdapb dapb vss v = v(vdd) - v(dap)
bdbpb dbpb vss v = v(vdd) - v(dbp)
bdanb danb vss v = v(vdd) - v(dan)
bdbnb dbnb vss v = v(vdd) - v(dbn)
.ends

.subckt mdac1 inp inn op on rp rn vrefp vrefn vcm ps psb pse pseb psx pa pab pax dap dapb dan danb dbp dbpb dbn dbnb ibias t3 t2 t1 t0 vdd vss
cinp inp vss 0.5p
cinn inn vss 0.5p
bin vin vss v = v(inp) - v(inn)
s1 vin vs pse vss swhigh
cs vs vss 100f
bcode code vss v = 8*(v(t3) > 0.9) + 4*(v(t2) > 0.9) + 2*(v(t1) > 0.9) + (v(t0) > 0.9)
bratio ratio vss v = 1 + (fixture_error + fixture_step*(v(code) - 8))/100
bdac dac vss v = (v(dap) > 0.9) + (v(dbp) > 0.9) - 1
btarget target vss v = v(pa) > 0.9 ? (1 + v(ratio))*v(vs) - v(ratio)*v(dac)*(v(vrefp) - v(vrefn)) : 0
rout target out 1k
cout out vss 2p
bop op vss v = v(vcm) + v(out)/2
bon on vss v = v(vcm) - v(out)/2
rbias ibias vss 50k
.model swhigh sw vt=0.9 vh=0.05 ron=100 roff=1e12
.ends

.subckt mdac2 inp inn op on rp rn vrefp vrefn vcm ps psb pse pseb psx pa pab pax dap dapb dan danb dbp dbpb dbn dbnb ibias vdd vss
cinp inp vss 0.3p
cinn inn vss 0.3p
rop op vcm 10k
ron on vcm 10k
rbias ibias vss 50k
.ends
.subckt bias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss
r1 ib1 vss 50k
r2 ib2 vss 50k
r3 ib3 vss 50k
r4 ib4 vss 50k
r5 ib5 vss 50k
r6 ib6 vss 50k
r7 ib7 vss 50k
r8 ib8 vss 50k
.ends
* the diode loads that the bench puts on unused bias outputs
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
r d s 100k
.ends

* stand-ins for the devices of the bench's stage-2 input network
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
s1 d s g b swthick
.model swthick sw vt=1.5 vh=0.1 ron=200 roff=1e12
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
r d s 100k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mult=1
c c0 c1 {2f*(w+0.15)*(l+0.15)}
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r r0 r1 {2k*l/w}
.ends
