stage-1 comparator thresholds on a slow ramp, with the ladder taps and stage 1's input network as load

* STAGE-1 INPUT
* What the comparators share the stage input with: mdac1's input switches, Cs halves and Cf
* with the summing-node switch and its input-bias generator. The bridge and trim groups hang
* off Cf in series with one unit and are left out. The amplifier never reaches the input.
.subckt stage1_input inp inn pse psx ibias vdd vss
xmiap inp psx sap vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmibp inp psx sbp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmifp inp psx fp vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmian inn psx san vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmibn inn psx sbn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmifn inn psx fn vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcsap xp sap sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcsbp xp sbp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcfp xp fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=53 mult=53
xcsan xn san sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcsbn xn sbn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=27 mult=27
xcfn xn fn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=53 mult=53
xmxp xp pse vbin vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmxn xn pse vbin vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_xp xp vss 20f
cw_xn xn vss 20f

* input bias as the amplifier makes it, from a plain diode in place of its cascoded one
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb5 vbin ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=17.5 nf=2 ad=2.5375 as=5.075 pd=18.08 ps=36.16
xr0 vsr vdd vss sky130_fd_pr__res_high_po w=0.35 l=8.1
xmxd vbin vbin vsr vsr sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmdx vss vbin vss vss sky130_fd_pr__nfet_01v8 l=10 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends stage1_input

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp_src vrefp_b 0 1.2
vrefn_src vrefn_b 0 0.6
vcm_src vcm_b 0 0.9
rrefp vrefp_b vrefp_l 25
lrefp vrefp_l vrefp 1n
rrefn vrefn_b vrefn_l 25
lrefn vrefn_l vrefn 1n
rcm vcm_b vcm_l 25
lcm vcm_l vcm 1n

* CLOCK, BIAS AND REFERENCE LADDER
vclk clk_b 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_b clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
xref vrefp vrefn vcm vr2 vr3 vr4 vr5 vr6 vdd 0 refnet

* STAGE-1 SUB-ADC
* Two copies of the stage input, each with both comparators as in the stage netlist (hi at
* +Vref/4, lo at -Vref/4 with the threshold pair crossed). Input a ramps across the high
* threshold while input b ramps across the low one, which halves the run.
xina inpa inna p1e p1x ib1 vdd 0 stage1_input
xhia inpa inna vr5 vr3 p1eb hia hiba vdd 0 comparator
xloa inpa inna vr3 vr5 p1eb loa loba vdd 0 comparator
xinb inpb innb p1e p1x ib2 vdd 0 stage1_input
xhib inpb innb vr5 vr3 p1eb hib hibb vdd 0 comparator
xlob inpb innb vr3 vr5 p1eb lob lobb vdd 0 comparator

* ESTIMATED LOADS
* the stage logic on the comparator outputs, the rest of the converter on the clock
cw_hia hia 0 12f
cw_loa loa 0 12f
cw_hib hib 0 12f
cw_lob lob 0 12f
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
cw_clk_dig clk_dig 0 0.1p

* UNUSED BIAS OUTPUTS
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT RAMPS
* 3 mV a period over 60 mV either side of each threshold, after 0.4 us at the start
vinpa_src vinpa_b 0 pwl(0 0.945 0.4u 0.945 4.4u 1.005)
vinna_src vinna_b 0 pwl(0 0.855 0.4u 0.855 4.4u 0.795)
rinpa vinpa_b inpa 50
rinna vinna_b inna 50
vinpb_src vinpb_b 0 pwl(0 0.795 0.4u 0.795 4.4u 0.855)
vinnb_src vinnb_b 0 pwl(0 1.005 0.4u 1.005 4.4u 0.945)
rinpb vinpb_b inpb 50
rinnb vinnb_b innb 50

.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vr2)=0.75 v(vr3)=0.825 v(vr4)=0.9 v(vr5)=0.975 v(vr6)=1.05
.ic v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Thresholds need a tight reltol: at the default the comparator shows several millivolts of
* false hysteresis.
option reltol=1e-5 klu
save p1e hia loa hib lob vinpa_b vinna_b vinpb_b vinnb_b
tran 0.5n 4.5u 0 1n
let vina = v(vinpa_b) - v(vinna_b)
let vinb = v(vinpb_b) - v(vinnb_b)
linearize p1e hia loa vina hib lob vinb
wrdata thresholds.txt p1e hia loa vina hib lob vinb
rusage totalcputime
.endc
.end
