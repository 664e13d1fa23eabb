bias start-up from a dead supply and from a held zero state

* RUN A: EVERY NODE AT 0 V, 1 US SUPPLY RAMP
vsupplya vdda 0 pwl(0 0 1u {vdd})
xbiasa ib1a ib2a ib3a ib4a ib5a ib6a ib7a ib8a vdda 0 bias
vsensea ib1a da1 0
xloada1 da1 da1 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloada2 ib2a ib2a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloada3 ib3a ib3a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloada4 ib4a ib4a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloada5 ib5a ib5a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloada6 ib6a ib6a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloada7 ib7a ib7a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloada8 ib8a ib8a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RUN B: SUPPLY UP, GENERATOR HELD IN ITS ZERO STATE
* The ramp of run A can start the loop through the lagging PMOS gate line alone,
* so this copy starts with vp at vdd and vn at 0 V and relies on the start-up circuit.
vsupplyb vddb 0 {vdd}
xbiasb ib1b ib2b ib3b ib4b ib5b ib6b ib7b ib8b vddb 0 bias
vsenseb ib1b db1 0
xloadb1 db1 db1 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadb2 ib2b ib2b 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadb3 ib3b ib3b 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadb4 ib4b ib4b 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadb5 ib5b ib5b 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadb6 ib6b ib6b 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadb7 ib7b ib7b 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadb8 ib8b ib8b 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ic v(xbiasb.vp)={vdd} v(xbiasb.vn)=0 v(xbiasb.rs)=0 v(ib1b)=0 v(db1)=0

.control
set num_threads=1
save vdda i(vsensea) i(vsenseb) i(vsupplya) i(vsupplyb)
tran 10n 20u

* FINAL VALUES
let final_a = -1
let final_b = -1
meas tran final_a avg i(vsensea) from=19u to=20u
meas tran final_b avg i(vsenseb) from=19u to=20u
let level_a = 0.9 * final_a
let level_b = 0.9 * final_b

* START TIMES AND CURRENTS 10 US AFTER THE RAMP
let start_a = -1
let start_b = -1
let current_a = -1
let current_b = -1
let held_b = -1
meas tran start_a when i(vsensea)=level_a rise=1
meas tran start_b when i(vsenseb)=level_b rise=1
meas tran current_a find i(vsensea) at=11u
meas tran current_b find i(vsenseb) at=10u
meas tran held_b find i(vsenseb) at=0

* SUPPLY CURRENT WITH EVERY OUTPUT LOADED
let supply_a = 1
meas tran supply_a avg i(vsupplya) from=19u to=20u

* Run B proves nothing unless it really began in the zero state.
let first = min(min(final_a, final_b), min(start_a, start_b))
let first = min(first, min(current_a, current_b))
if (first <= 0) | (supply_a >= 0) | (held_b < -0.5) | (held_b > 0.1u)
  echo "error: a start-up measure is missing or run B did not begin in its zero state"
else
  let start_ramp_us = start_a * 1e6
  let start_held_us = start_b * 1e6
  let current_ramp_ua = current_a * 1e6
  let current_held_ua = current_b * 1e6
  let start_us = max(start_ramp_us, start_held_us)
  let current_ua = min(current_ramp_ua, current_held_ua)
  echo "start_ramp_us = $&start_ramp_us"
  echo "start_held_us = $&start_held_us"
  echo "current_ramp_ua = $&current_ramp_ua"
  echo "current_held_ua = $&current_held_ua"
  echo "start_us = $&start_us"
  echo "current_ua = $&current_ua"
  let power_mw = -supply_a * v(vdda)[length(v(vdda)) - 1] * 1e3
  echo "power_mw = $&power_mw"
end
rusage totalcputime
.endc
.end
