switch on-resistance over each node range

* CLOCKS
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 50
vsupply vdd 0 {vdd}
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
Cw_p1 p1 0 1p
Cw_p1b p1b 0 1p
Cw_p1e p1e 0 1p
Cw_p1eb p1eb 0 1p
Cw_p2 p2 0 1p
Cw_p2b p2b 0 1p
Cw_p2e p2e 0 1p
Cw_p2eb p2eb 0 1p
Cw_p1x p1x 0 1.5p
Cw_p2x p2x 0 1.5p
Cw_clk_dig clk_dig 0 0.1p

* DAC SELECTS
* Both decisions high, so dap follows p1 and dapb is its complement.
xlogic vdd vdd p1 dap dapb dan danb dbp dbpb dbn dbnb b1 b0 vdd 0 stagelogic
Cw_dap dap 0 50f
Cw_dapb dapb 0 50f

* SIGNAL SWITCHES
* Thick-oxide 10/0.5 um as in the mdac input network. Each is fed 50 mV above its
* node through 10 kohm, so the test current stays near 5 uA and the drop small.
vsig1 sig1 0 0.5
vsig2 sig2 0 0.7
vsig3 sig3 0 0.9
vsig4 sig4 0 1.1
vsig5 sig5 0 1.3
vtest1 test1 0 0.55
vtest2 test2 0 0.75
vtest3 test3 0 0.95
vtest4 test4 0 1.15
vtest5 test5 0 1.35
rtest1 test1 d1 10k
rtest2 test2 d2 10k
rtest3 test3 d3 10k
rtest4 test4 d4 10k
rtest5 test5 d5 10k
xsw1 d1 p1x sig1 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2 d2 p1x sig2 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3 d3 p1x sig3 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw4 d4 p1x sig4 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw5 d5 p1x sig5 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FIXED-LEVEL SWITCHES
* summing node to the amplifier input bias
vbias bias 0 0.5
vtestb testb 0 0.55
rtestb testb db 10k
xswb db p1e bias 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Cs to vrefn
vrefn refn 0 0.6
vtestn testn 0 0.65
rtestn testn dn 10k
xswn dn dap refn 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Cs to vrefp, test current the other way
vrefp refp 0 1.2
vtestp testp 0 1.15
rtestp testp dp 10k
xswp dp dapb refp vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ic v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
save p1 p1x d1 d2 d3 d4 d5 db dn dp
tran 0.5n 2.02u

* LATE IN THE LAST P1
let from = 1.935u
let to = 1.945u
let drop1 = -1
meas tran drop1 avg v(d1) from=from to=to
let ron_sig_500mv_ohm = (drop1 - 0.5) / ((0.55 - drop1) / 10k)
let drop2 = -1
meas tran drop2 avg v(d2) from=from to=to
let ron_sig_700mv_ohm = (drop2 - 0.7) / ((0.75 - drop2) / 10k)
let drop3 = -1
meas tran drop3 avg v(d3) from=from to=to
let ron_sig_900mv_ohm = (drop3 - 0.9) / ((0.95 - drop3) / 10k)
let drop4 = -1
meas tran drop4 avg v(d4) from=from to=to
let ron_sig_1100mv_ohm = (drop4 - 1.1) / ((1.15 - drop4) / 10k)
let drop5 = -1
meas tran drop5 avg v(d5) from=from to=to
let ron_sig_1300mv_ohm = (drop5 - 1.3) / ((1.35 - drop5) / 10k)
let first = min(min(min(drop1, drop2), min(drop3, drop4)), drop5)
let ron_sig_max_ohm = max(max(max(ron_sig_500mv_ohm, ron_sig_700mv_ohm), max(ron_sig_900mv_ohm, ron_sig_1100mv_ohm)), ron_sig_1300mv_ohm)
let vb = -1
let vn = -1
let vp = -1
meas tran vb avg v(db) from=from to=to
meas tran vn avg v(dn) from=from to=to
meas tran vp avg v(dp) from=from to=to
if (first < 0) | (vb < 0) | (vn < 0) | (vp < 0)
  echo "error: a switch measure is missing"
else
  let ron_bias_ohm = (vb - 0.5) / ((0.55 - vb) / 10k)
  let ron_vrefn_ohm = (vn - 0.6) / ((0.65 - vn) / 10k)
  let ron_vrefp_ohm = (1.2 - vp) / ((vp - 1.15) / 10k)
  echo "ron_sig_500mv_ohm = $&ron_sig_500mv_ohm"
  echo "ron_sig_700mv_ohm = $&ron_sig_700mv_ohm"
  echo "ron_sig_900mv_ohm = $&ron_sig_900mv_ohm"
  echo "ron_sig_1100mv_ohm = $&ron_sig_1100mv_ohm"
  echo "ron_sig_1300mv_ohm = $&ron_sig_1300mv_ohm"
  echo "ron_sig_max_ohm = $&ron_sig_max_ohm"
  echo "ron_bias_ohm = $&ron_bias_ohm"
  echo "ron_vrefn_ohm = $&ron_vrefn_ohm"
  echo "ron_vrefp_ohm = $&ron_vrefp_ohm"
end
rusage totalcputime
.endc
.end
