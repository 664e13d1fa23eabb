Tian probe on a fully differential loop of ideal elements

* The differential and common-mode amplifiers each have two poles and drive op and on behind
* za. The feedback side rp, rn is loaded by zb to 0.9 V. Probe nodes, sources and tone grid
* are those of the stage loop benches.
.param avd=0 avc=0 aid=0 aic=0
.param za=2k zb=6k

* DIFFERENTIAL AMPLIFIER
bsense_dm sense_dm 0 v = 0.45 * (v(rp) - v(rn))
gdm 0 d1 sense_dm 0 2m
rdm1 d1 0 1meg
cdm1 d1 0 1.5915p
edm d1b 0 d1 0 1
rdm2 d1b d2 1k
cdm2 d2 0 1.5915p

* COMMON-MODE AMPLIFIER
bsense_cm sense_cm 0 v = 0.5 * ((v(rp) + v(rn)) / 2 - 0.9)
gcm 0 c1 sense_cm 0 0.3m
rcm1 c1 0 1meg
ccm1 c1 0 159.15f
ecm c1b 0 c1 0 1
rcm2 c1b c2 1k
ccm2 c2 0 1.061p

* OUTPUTS AND FEEDBACK SIDE
bp ap 0 v = 0.9 - v(d2) / 2 - v(c2)
bn an 0 v = 0.9 + v(d2) / 2 - v(c2)
rap ap op {za}
ran an on {za}
vmid mid 0 0.9
rbp rp mid {zb}
rbn rn mid {zb}
vmp mp rp 0
vmn mn rn 0

.include loop_tones.inc

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-6 abstol=1e-15 vntol=1e-9

alterparam avd = 0.25m
reset
tran 0.25n $window_stop 0 0.1n
let va = v(op) - v(on)
let vb = v(rp) - v(rn)
let ia = -(i(vtp1) - i(vtn1)) / 2
let ib = (i(vmp) - i(vmn)) / 2
linearize va vb ia ib
wrdata loop_dm_v.txt va vb ia ib
destroy all

alterparam avd = 0
alterparam aid = 2.5u
reset
tran 0.25n $window_stop 0 0.1n
let va = v(op) - v(on)
let vb = v(rp) - v(rn)
let ia = -(i(vtp1) - i(vtn1)) / 2
let ib = (i(vmp) - i(vmn)) / 2
linearize va vb ia ib
wrdata loop_dm_i.txt va vb ia ib
destroy all

alterparam aid = 0
alterparam avc = 0.25m
reset
tran 0.25n $window_stop 0 0.1n
let va = (v(op) + v(on)) / 2
let vb = (v(rp) + v(rn)) / 2
let ia = -(i(vtp1) + i(vtn1)) / 2
let ib = (i(vmp) + i(vmn)) / 2
linearize va vb ia ib
wrdata loop_cm_v.txt va vb ia ib
destroy all

alterparam avc = 0
alterparam aic = 2.5u
reset
tran 0.25n $window_stop 0 0.1n
let va = (v(op) + v(on)) / 2
let vb = (v(rp) + v(rn)) / 2
let ia = -(i(vtp1) + i(vtn1)) / 2
let ib = (i(vmp) + i(vmn)) / 2
linearize va vb ia ib
wrdata loop_cm_i.txt va vb ia ib
.endc
.end
