* AMPLIFY-PHASE OPERATING POINT
* The ota's DC levels come from op.inc, which holds the settled values of the stage run at the
* same corner (names t_*). The summing nodes, the CMFB control, the level-shift gates and the
* trim node reach them through 1 GH inductors, which are noiseless and open at every noise
* frequency. Held fixed, the open-loop amplifier would sit at a rail, so the summing nodes follow
* the differential output, ctrl follows the first-stage common mode and the level-shift gates
* follow the output common mode. The summing nodes' common mode stays fixed, because both inputs
* following the outputs latches the amplifier at a rail. The first-stage common mode moves by
* hundreds of millivolts for a few millivolts of ctrl, which is as far apart as the drawn and the
* schematic ota of stage 1 sit at ss_hot, so ctrl and the gates are trimmed here and their shifts
* are printed with the operating-point check.
.include op.inc

vsupply vdd 0 {vdd}
vps ps 0 0
vpa pa 0 {vdd}
iibias vdd ibias {t_ibias}
vrefp_dc vrefp 0 dc 1.2 ac 1
vrefn_dc vrefn 0 0.6
vnext next 0 {t_xp}

bxp xp_hold 0 v = {t_xp} + (v(op) - v(on) - {t_op} + {t_on}) / 2
bxn xn_hold 0 v = {t_xn} - (v(op) - v(on) - {t_op} + {t_on}) / 2
bctrl ctrl_hold 0 v = {t_ctrl} - 5 * (v(xota.o1p) + v(xota.o1n) - {t_o1p} - {t_o1n})
bpgp pgp_hold 0 v = {t_pgp} + 50 * (v(op) + v(on) - {t_op} - {t_on})
bpgn pgn_hold 0 v = {t_pgn} + 50 * (v(op) + v(on) - {t_op} - {t_on})
lxp xp_hold xp 1e9
lxn xn_hold xn 1e9
lctrl ctrl_hold ctrl 1e9
lpgp pgp_hold pgp 1e9
lpgn pgn_hold pgn 1e9

.nodeset v(xp)={t_xp} v(xn)={t_xn} v(op)={t_op} v(on)={t_on} v(xota.o1p)={t_o1p} v(xota.o1n)={t_o1n}
.nodeset v(ctrl)={t_ctrl} v(pgp)={t_pgp} v(pgn)={t_pgn}

* AMPLIFIER
* ngspice drops the m of the ota's resistor arrays (the CMFB device's degeneration among them)
* unless the deck places a kit resistor directly with m, as refnet does in the transients. This
* one has both ends on ground, so it carries no current and adds no noise.
xmfix 0 0 0 sky130_fd_pr__res_high_po w=1.41 l=10 mult=1 m=1
* The ota's own switches are thin-oxide and stay in. No thick-oxide switch is in this circuit.
xota xn xp op on ctrl pgp pgn vbin vbcm ps pa ibias vdd 0 ota k={scale}
