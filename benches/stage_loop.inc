* The including deck names the stage under test xdut and its load xload, sets amplify_in_p1,
* and includes a tone grid ahead of this file, whose control block sets the window.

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

* CLOCK AND BIAS
* One full period refreshes both CMFB sense sets, then the bench clock stops after the
* second reset phase, so the amplify phase is held. A stage that amplifies in p1 gets the
* inverted clock.
.param clock_low = {vdd * amplify_in_p1}
.param clock_high = {vdd * (1 - amplify_in_p1)}
vclk clk_src 0 pwl(0 {clock_low} 1n {clock_high} 50n {clock_high} 51n {clock_low} 100n {clock_low}
+ 101n {clock_high} 150n {clock_high} 151n {clock_low})
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p1x p2 p2b p2e p2eb p2x clk_dig vdd 0 clkgen
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias

* DAC AT D = 0
* Half a goes to vrefp and half b to vrefn on the p side, as stagelogic gives for hi = 0 and lo = 1.
rlo0 dan 0 1k
rlo1 danb vdd 1k
rhi0 dbp 0 1k
rhi1 dbpb vdd 1k

* IDLE DAC OF THE LOAD
rl0 lz 0 1k
rl1 lzb vdd 1k

* TIAN PROBE
* The tone sources run in series from op to mp and on to mn, the current sources inject into
* mp and mn, and the zero-volt sources vmp and vmn read the current that enters the feedback
* side (rp, rn). Differential: va = v(op) - v(on), vb = v(rp) - v(rn), ia and ib are half the
* difference of the two sides. Common mode: va and vb are the side averages, ia and ib half
* the sums.
vmp mp rp 0
vmn mn rn 0

* START
* Nets and devices inside a cell are named by schematic path in [[net ...]] and [[dev ...]]
* marks, which tools/deck_bench.tcl turns into the names of the netlist simulated.
.ic v(op)=0.9 v(on)=0.9 v(rp)=0.9 v(rn)=0.9 v(xdut.ctrl)=0.68
+ v([[net xdut.xota.o1p]])=0.6 v([[net xdut.xota.o1n]])=0.6 v(xdut.pgp)=0.55 v(xdut.pgn)=0.55
+ v(lop)=0.9 v(lon)=0.9 v(xload.ctrl)=0.68
+ v([[net xload.xota.o1p]])=0.6 v([[net xload.xota.o1n]])=0.6 v(xload.pgp)=0.55 v(xload.pgn)=0.55
+ v(xclk.vddh)={vdd} v(xclk.ta)={vdd} v(xclk.tb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU ran the stage block runs 1.4 to 1.6 times faster than the default sparse solver
option method=gear klu
set failed = 0

* Each tone carries this much on each side
set tone_voltage = 0.25m
set tone_current = 2.5u
set step = 0.25n
set largest_step = 0.2n
set reset_end = 149n

* AMPLIFIER DEVICES FOR THE VDS - VDSAT MARGIN
* one name a drawn finger
set amplifier = (
+ [[dev xdut.xota.xmt]] [[dev xdut.xota.xmcd]] [[dev xdut.xota.xmcm]] [[dev xdut.xota.xmcc]]
+ [[dev xdut.xota.xmip]] [[dev xdut.xota.xmin]] [[dev xdut.xota.xmpcp]] [[dev xdut.xota.xmpcn]]
+ [[dev xdut.xota.xmncp]] [[dev xdut.xota.xmncn]] [[dev xdut.xota.xmnsp]] [[dev xdut.xota.xmnsn]]
+ [[dev xdut.xota.xmonp]] [[dev xdut.xota.xmonn]] [[dev xdut.xota.xmopp]] [[dev xdut.xota.xmopn]]
+ [[dev xdut.xota.xmb0]] [[dev xdut.xota.xmb0c]] [[dev xdut.xota.xmb1]] [[dev xdut.xota.xmbp]]
+ [[dev xdut.xota.xmbpc]] [[dev xdut.xota.xmb2]] [[dev xdut.xota.xmb3]] [[dev xdut.xota.xmb5]]
+ [[dev xdut.xota.xmb6]] [[dev xdut.xota.xmb7]] [[dev xdut.xota.xmrt]] [[dev xdut.xota.xmrcm]]
+ [[dev xdut.xota.xmrcc]] [[dev xdut.xota.xmri]] [[dev xdut.xota.xmrpc]] [[dev xdut.xota.xmrnc]]
+ [[dev xdut.xota.xmrns]] [[dev xdut.xota.xmron]] [[dev xdut.xota.xmrop]] [[dev xdut.xota.xmprr]]
+ [[dev xdut.xota.xmb2r]]
+ )

* DIFFERENTIAL VOLTAGE RUN
alterparam avd = $tone_voltage
alterparam aid = 0
alterparam avc = 0
alterparam aic = 0
alterparam vin_dm = 0.2
reset
save op on rp rn xdut.xp xdut.xn i(vtp1) i(vtn1) i(vmp) i(vmn)
foreach device $amplifier
  save @{$device}[vds] @{$device}[vdsat]
end
tran $step $window_stop 0 $largest_step
let cm_reset = (v(op) + v(on)) / 2 - 0.9
meas tran cm_err find cm_reset at=$reset_end
if abs(cm_err) > 10m
  echo "error: output common mode $&cm_err V off vcm at the end of reset"
  set failed = 1
end

* Smallest Vds - Vdsat at the end of reset and over the window
let margin = 10
set tightest = none
foreach device $amplifier
  let headroom = abs(@{$device}[vds]) - abs(@{$device}[vdsat])
  meas tran reset_headroom find headroom at=$reset_end
  meas tran hold_headroom min headroom from=$window_start to=$window_stop
  if reset_headroom < margin
    let margin = reset_headroom
    set tightest = $device
  end
  if hold_headroom < margin
    let margin = hold_headroom
    set tightest = $device
  end
end
let vdsat_margin_mv = margin * 1000
set vdsat_margin_mv = "$&vdsat_margin_mv"

* i(vtp1) flows from the probe into op, so the current into the probe is its negative
let va = v(op) - v(on)
let vb = v(rp) - v(rn)
let ia = -(i(vtp1) - i(vtn1)) / 2
let ib = (i(vmp) - i(vmn)) / 2
let vx = v(xdut.xp) - v(xdut.xn)
let vo = v(op) - v(on)
meas tran vx_positive avg vx from=$window_start to=$window_stop
meas tran vo_positive avg vo from=$window_start to=$window_stop
set vx_positive = "$&vx_positive"
set vo_positive = "$&vo_positive"
linearize va vb ia ib
wrdata loop_dm_v.txt va vb ia ib
destroy all

* DIFFERENTIAL CURRENT RUN
alterparam avd = 0
alterparam aid = $tone_current
alterparam vin_dm = 0.2
reset
save op on rp rn i(vtp1) i(vtn1) i(vmp) i(vmn)
tran $step $window_stop 0 $largest_step
let cm_reset = (v(op) + v(on)) / 2 - 0.9
meas tran cm_err find cm_reset at=$reset_end
if abs(cm_err) > 10m
  echo "error: output common mode $&cm_err V off vcm at the end of reset"
  set failed = 1
end
let va = v(op) - v(on)
let vb = v(rp) - v(rn)
let ia = -(i(vtp1) - i(vtn1)) / 2
let ib = (i(vmp) - i(vmn)) / 2
linearize va vb ia ib
wrdata loop_dm_i.txt va vb ia ib
destroy all

* COMMON-MODE VOLTAGE RUN
* The input is reversed here, so the summing node and output read in this run give the
* second point of the DC gain.
alterparam aid = 0
alterparam avc = $tone_voltage
alterparam vin_dm = -0.2
reset
save op on rp rn xdut.xp xdut.xn i(vtp1) i(vtn1) i(vmp) i(vmn)
tran $step $window_stop 0 $largest_step
let cm_reset = (v(op) + v(on)) / 2 - 0.9
meas tran cm_err find cm_reset at=$reset_end
if abs(cm_err) > 10m
  echo "error: output common mode $&cm_err V off vcm at the end of reset"
  set failed = 1
end
let va = (v(op) + v(on)) / 2
let vb = (v(rp) + v(rn)) / 2
let ia = -(i(vtp1) + i(vtn1)) / 2
let ib = (i(vmp) + i(vmn)) / 2
let vx = v(xdut.xp) - v(xdut.xn)
let vo = v(op) - v(on)
meas tran vx_negative avg vx from=$window_start to=$window_stop
meas tran vo_negative avg vo from=$window_start to=$window_stop
set vx_negative = "$&vx_negative"
set vo_negative = "$&vo_negative"
linearize va vb ia ib
wrdata loop_cm_v.txt va vb ia ib
destroy all

* COMMON-MODE CURRENT RUN
alterparam avc = 0
alterparam aic = $tone_current
alterparam vin_dm = -0.2
reset
save op on rp rn i(vtp1) i(vtn1) i(vmp) i(vmn)
tran $step $window_stop 0 $largest_step
let cm_reset = (v(op) + v(on)) / 2 - 0.9
meas tran cm_err find cm_reset at=$reset_end
if abs(cm_err) > 10m
  echo "error: output common mode $&cm_err V off vcm at the end of reset"
  set failed = 1
end
let va = (v(op) + v(on)) / 2
let vb = (v(rp) + v(rn)) / 2
let ia = -(i(vtp1) + i(vtn1)) / 2
let ib = (i(vmp) + i(vmn)) / 2
linearize va vb ia ib
wrdata loop_cm_i.txt va vb ia ib
destroy all

* FIGURES
* The DC gain is the output step over the summing-node step between the two input signs.
let gain = abs(($vo_positive - $vo_negative) / ($vx_positive - $vx_negative))
let dc_gain_db = 20 * log10(gain)
if $failed = 0
  echo "dc_gain_db = $&dc_gain_db"
  echo "vdsat_margin_mv = $vdsat_margin_mv"
  echo "tightest device: $tightest"
else
  shell rm -f loop_dm_v.txt loop_dm_i.txt loop_cm_v.txt loop_cm_i.txt
end
rusage totalcputime
.endc
