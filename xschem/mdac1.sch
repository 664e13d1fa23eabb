v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p2 lab=inn}
C {opin.sym} -200 140 0 0 {name=p3 lab=op}
C {opin.sym} -200 160 0 0 {name=p4 lab=on}
C {iopin.sym} -200 180 0 0 {name=p5 lab=rp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=rn}
C {ipin.sym} -200 220 0 0 {name=p7 lab=vrefp}
C {ipin.sym} -200 240 0 0 {name=p8 lab=vrefn}
C {ipin.sym} -200 260 0 0 {name=p9 lab=vcm}
C {ipin.sym} -200 280 0 0 {name=p10 lab=ps}
C {ipin.sym} -200 300 0 0 {name=p11 lab=psb}
C {ipin.sym} -200 320 0 0 {name=p12 lab=pse}
C {ipin.sym} -200 340 0 0 {name=p13 lab=pseb}
C {ipin.sym} -200 360 0 0 {name=p14 lab=psx}
C {ipin.sym} -200 380 0 0 {name=p15 lab=pa}
C {ipin.sym} -200 400 0 0 {name=p16 lab=pab}
C {ipin.sym} -200 420 0 0 {name=p17 lab=pax}
C {ipin.sym} -200 440 0 0 {name=p18 lab=dap}
C {ipin.sym} -200 460 0 0 {name=p19 lab=dapb}
C {ipin.sym} -200 480 0 0 {name=p20 lab=dan}
C {ipin.sym} -200 500 0 0 {name=p21 lab=danb}
C {ipin.sym} -200 520 0 0 {name=p22 lab=dbp}
C {ipin.sym} -200 540 0 0 {name=p23 lab=dbpb}
C {ipin.sym} -200 560 0 0 {name=p24 lab=dbn}
C {ipin.sym} -200 580 0 0 {name=p25 lab=dbnb}
C {ipin.sym} -200 600 0 0 {name=p26 lab=ibias}
C {ipin.sym} -200 620 0 0 {name=p27 lab=t3}
C {ipin.sym} -200 640 0 0 {name=p28 lab=t2}
C {ipin.sym} -200 660 0 0 {name=p29 lab=t1}
C {ipin.sym} -200 680 0 0 {name=p30 lab=t0}
C {iopin.sym} -200 700 0 0 {name=p31 lab=vdd}
C {iopin.sym} -200 720 0 0 {name=p32 lab=vss}
C {ota.sym} 100 100 0 0 {name=xota k=1}
C {lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} 0 -80 0 0 {name=l2 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=op}
C {lab_pin.sym} 0 -40 0 0 {name=l4 sig_type=std_logic lab=on}
C {lab_pin.sym} 0 -20 0 0 {name=l5 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 0 0 0 0 {name=l6 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 0 20 0 0 {name=l7 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 0 40 0 0 {name=l8 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 0 60 0 0 {name=l9 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 0 80 0 0 {name=l10 sig_type=std_logic lab=ps}
C {lab_pin.sym} 0 100 0 0 {name=l11 sig_type=std_logic lab=pa}
C {lab_pin.sym} 0 120 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 140 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=l14 sig_type=std_logic lab=vss}
T {summing node xp drives the inverting input} 220 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 100 0 0 {name=CSAP model=cap_mim_m3_1 W=2 L=2 MF=27 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 620 70 0 0 {name=l15 sig_type=std_logic lab=xp}
C {lab_pin.sym} 620 130 0 0 {name=l16 sig_type=std_logic lab=sap}
T {Cs half a, 2x2 um units} 680 140 0 0 0.2 0.2 {}
T {each array passes mult equal to its units, which the kit needs to draw the mismatch of that many units} 620 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 100 0 0 {name=CSBP model=cap_mim_m3_1 W=2 L=2 MF=27 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 1140 70 0 0 {name=l17 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1140 130 0 0 {name=l18 sig_type=std_logic lab=sbp}
T {Cs half b, 2x2 um units} 1200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 100 0 0 {name=CFP model=cap_mim_m3_1 W=2 L=2 MF=53 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 1660 70 0 0 {name=l19 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1660 130 0 0 {name=l20 sig_type=std_logic lab=fp}
T {Cf fixed part, Cs less one unit} 1720 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 100 0 0 {name=CFFP model=cap_mim_m3_1 W=1.5 L=2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 2180 70 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2180 130 0 0 {name=l22 sig_type=std_logic lab=fp}
T {fractional unit, puts the typical code near 8} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 100 0 0 {name=CSAN model=cap_mim_m3_1 W=2 L=2 MF=27 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 2700 70 0 0 {name=l23 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2700 130 0 0 {name=l24 sig_type=std_logic lab=san}
T {Cs half a, 2x2 um units} 2760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 360 0 0 {name=CSBN model=cap_mim_m3_1 W=2 L=2 MF=27 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 100 330 0 0 {name=l25 sig_type=std_logic lab=xn}
C {lab_pin.sym} 100 390 0 0 {name=l26 sig_type=std_logic lab=sbn}
T {Cs half b, 2x2 um units} 160 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 360 0 0 {name=CFN model=cap_mim_m3_1 W=2 L=2 MF=53 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 620 330 0 0 {name=l27 sig_type=std_logic lab=xn}
C {lab_pin.sym} 620 390 0 0 {name=l28 sig_type=std_logic lab=fn}
T {Cf fixed part, Cs less one unit} 680 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 360 0 0 {name=CFFN model=cap_mim_m3_1 W=1.5 L=2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 1140 330 0 0 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1140 390 0 0 {name=l30 sig_type=std_logic lab=fn}
T {fractional unit, puts the typical code near 8} 1200 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 360 0 0 {name=MIAP
L=0.5
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1680 330 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1640 360 0 0 {name=l32 sig_type=std_logic lab=psx}
C {lab_pin.sym} 1680 390 0 0 {name=l33 sig_type=std_logic lab=sap}
C {lab_pin.sym} 1680 360 0 0 {name=l34 sig_type=std_logic lab=vss}
T {boosted input switch, Cs half} 1720 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 360 0 0 {name=MIBP
L=0.5
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2200 330 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2160 360 0 0 {name=l36 sig_type=std_logic lab=psx}
C {lab_pin.sym} 2200 390 0 0 {name=l37 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 2200 360 0 0 {name=l38 sig_type=std_logic lab=vss}
T {boosted input switch, Cs half} 2240 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 360 0 0 {name=MIFP
L=0.5
W=20
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2720 330 0 0 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2680 360 0 0 {name=l40 sig_type=std_logic lab=psx}
C {lab_pin.sym} 2720 390 0 0 {name=l41 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2720 360 0 0 {name=l42 sig_type=std_logic lab=vss}
T {boosted input switch, Cf} 2760 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MXP
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 590 0 0 {name=l43 sig_type=std_logic lab=xp}
C {lab_pin.sym} 80 620 0 0 {name=l44 sig_type=std_logic lab=pse}
C {lab_pin.sym} 120 650 0 0 {name=l45 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 120 620 0 0 {name=l46 sig_type=std_logic lab=vss}
T {summing node to the input bias, opens first} 160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 620 0 0 {name=MFOP
L=0.5
W=20
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 590 0 0 {name=l47 sig_type=std_logic lab=fp}
C {lab_pin.sym} 600 620 0 0 {name=l48 sig_type=std_logic lab=pax}
C {lab_pin.sym} 640 650 0 0 {name=l49 sig_type=std_logic lab=rp}
C {lab_pin.sym} 640 620 0 0 {name=l50 sig_type=std_logic lab=vss}
T {closes the loop through Cf} 680 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 620 0 0 {name=MIAN
L=0.5
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1160 590 0 0 {name=l51 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 620 0 0 {name=l52 sig_type=std_logic lab=psx}
C {lab_pin.sym} 1160 650 0 0 {name=l53 sig_type=std_logic lab=san}
C {lab_pin.sym} 1160 620 0 0 {name=l54 sig_type=std_logic lab=vss}
T {boosted input switch, Cs half} 1200 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 620 0 0 {name=MIBN
L=0.5
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1680 590 0 0 {name=l55 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1640 620 0 0 {name=l56 sig_type=std_logic lab=psx}
C {lab_pin.sym} 1680 650 0 0 {name=l57 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 1680 620 0 0 {name=l58 sig_type=std_logic lab=vss}
T {boosted input switch, Cs half} 1720 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 620 0 0 {name=MIFN
L=0.5
W=20
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2200 590 0 0 {name=l59 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2160 620 0 0 {name=l60 sig_type=std_logic lab=psx}
C {lab_pin.sym} 2200 650 0 0 {name=l61 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2200 620 0 0 {name=l62 sig_type=std_logic lab=vss}
T {boosted input switch, Cf} 2240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 620 0 0 {name=MXN
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 590 0 0 {name=l63 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2680 620 0 0 {name=l64 sig_type=std_logic lab=pse}
C {lab_pin.sym} 2720 650 0 0 {name=l65 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 2720 620 0 0 {name=l66 sig_type=std_logic lab=vss}
T {summing node to the input bias, opens first} 2760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 880 0 0 {name=MFON
L=0.5
W=20
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 850 0 0 {name=l67 sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 880 0 0 {name=l68 sig_type=std_logic lab=pax}
C {lab_pin.sym} 120 910 0 0 {name=l69 sig_type=std_logic lab=rn}
C {lab_pin.sym} 120 880 0 0 {name=l70 sig_type=std_logic lab=vss}
T {closes the loop through Cf} 160 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 880 0 0 {name=MRPAP
L=0.15
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 910 0 0 {name=l71 sig_type=std_logic lab=sap}
C {lab_pin.sym} 600 880 0 0 {name=l72 sig_type=std_logic lab=dapb}
C {lab_pin.sym} 640 850 0 0 {name=l73 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 640 880 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {PMOS passes vrefp} 680 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 880 0 0 {name=MRNAP
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 850 0 0 {name=l75 sig_type=std_logic lab=sap}
C {lab_pin.sym} 1120 880 0 0 {name=l76 sig_type=std_logic lab=dan}
C {lab_pin.sym} 1160 910 0 0 {name=l77 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1160 880 0 0 {name=l78 sig_type=std_logic lab=vss}
T {NMOS passes vrefn} 1200 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 880 0 0 {name=MRPBP
L=0.15
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 910 0 0 {name=l79 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 1640 880 0 0 {name=l80 sig_type=std_logic lab=dbpb}
C {lab_pin.sym} 1680 850 0 0 {name=l81 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1680 880 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {PMOS passes vrefp} 1720 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 880 0 0 {name=MRNBP
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 850 0 0 {name=l83 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 2160 880 0 0 {name=l84 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 2200 910 0 0 {name=l85 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2200 880 0 0 {name=l86 sig_type=std_logic lab=vss}
T {NMOS passes vrefn} 2240 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 880 0 0 {name=MRPAN
L=0.15
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 910 0 0 {name=l87 sig_type=std_logic lab=san}
C {lab_pin.sym} 2680 880 0 0 {name=l88 sig_type=std_logic lab=danb}
C {lab_pin.sym} 2720 850 0 0 {name=l89 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2720 880 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {PMOS passes vrefp} 2760 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=MRNAN
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 1110 0 0 {name=l91 sig_type=std_logic lab=san}
C {lab_pin.sym} 80 1140 0 0 {name=l92 sig_type=std_logic lab=dap}
C {lab_pin.sym} 120 1170 0 0 {name=l93 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 120 1140 0 0 {name=l94 sig_type=std_logic lab=vss}
T {NMOS passes vrefn} 160 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1140 0 0 {name=MRPBN
L=0.15
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1170 0 0 {name=l95 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 600 1140 0 0 {name=l96 sig_type=std_logic lab=dbnb}
C {lab_pin.sym} 640 1110 0 0 {name=l97 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 640 1140 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {PMOS passes vrefp} 680 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1140 0 0 {name=MRNBN
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 1110 0 0 {name=l99 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 1120 1140 0 0 {name=l100 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 1160 1170 0 0 {name=l101 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1160 1140 0 0 {name=l102 sig_type=std_logic lab=vss}
T {NMOS passes vrefn} 1200 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 1140 0 0 {name=MOR
L=0.5
W=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1680 1110 0 0 {name=l103 sig_type=std_logic lab=op}
C {lab_pin.sym} 1640 1140 0 0 {name=l104 sig_type=std_logic lab=psx}
C {lab_pin.sym} 1680 1170 0 0 {name=l105 sig_type=std_logic lab=on}
C {lab_pin.sym} 1680 1140 0 0 {name=l106 sig_type=std_logic lab=vss}
T {shorts the outputs in reset} 1720 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1140 0 0 {name=CMAP model=cap_mim_m3_1 W=2 L=2 MF=24 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 2180 1110 0 0 {name=l107 sig_type=std_logic lab=uap}
C {lab_pin.sym} 2180 1170 0 0 {name=l108 sig_type=std_logic lab=ka}
T {sense capacitor} 2240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1140 0 0 {name=MMOAP
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2720 1110 0 0 {name=l109 sig_type=std_logic lab=rp}
C {lab_pin.sym} 2680 1140 0 0 {name=l110 sig_type=std_logic lab=psx}
C {lab_pin.sym} 2720 1170 0 0 {name=l111 sig_type=std_logic lab=uap}
C {lab_pin.sym} 2720 1140 0 0 {name=l112 sig_type=std_logic lab=vss}
T {output tap, 4 um for the drawn cell's common-mode margin} 2760 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1400 0 0 {name=MMVAP
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 1370 0 0 {name=l113 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 80 1400 0 0 {name=l114 sig_type=std_logic lab=pax}
C {lab_pin.sym} 120 1430 0 0 {name=l115 sig_type=std_logic lab=uap}
C {lab_pin.sym} 120 1400 0 0 {name=l116 sig_type=std_logic lab=vss}
T {recharge to vcm} 160 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1400 0 0 {name=CMAN model=cap_mim_m3_1 W=2 L=2 MF=24 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 620 1370 0 0 {name=l117 sig_type=std_logic lab=uan}
C {lab_pin.sym} 620 1430 0 0 {name=l118 sig_type=std_logic lab=ka}
T {sense capacitor} 680 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 1400 0 0 {name=MMOAN
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1160 1370 0 0 {name=l119 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1120 1400 0 0 {name=l120 sig_type=std_logic lab=psx}
C {lab_pin.sym} 1160 1430 0 0 {name=l121 sig_type=std_logic lab=uan}
C {lab_pin.sym} 1160 1400 0 0 {name=l122 sig_type=std_logic lab=vss}
T {output tap, 4 um for the drawn cell's common-mode margin} 1200 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 1400 0 0 {name=MMVAN
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1680 1370 0 0 {name=l123 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1640 1400 0 0 {name=l124 sig_type=std_logic lab=pax}
C {lab_pin.sym} 1680 1430 0 0 {name=l125 sig_type=std_logic lab=uan}
C {lab_pin.sym} 1680 1400 0 0 {name=l126 sig_type=std_logic lab=vss}
T {recharge to vcm} 1720 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 1400 0 0 {name=MMCA
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2200 1370 0 0 {name=l127 sig_type=std_logic lab=ka}
C {lab_pin.sym} 2160 1400 0 0 {name=l128 sig_type=std_logic lab=ps}
C {lab_pin.sym} 2200 1430 0 0 {name=l129 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 2200 1400 0 0 {name=l130 sig_type=std_logic lab=vss}
T {control tap, 0.84 um for the drawn cell's common-mode margin, lvt to conduct at a high ctrl when cold} 2240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1400 0 0 {name=MMBA
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 1370 0 0 {name=l131 sig_type=std_logic lab=ka}
C {lab_pin.sym} 2680 1400 0 0 {name=l132 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2720 1430 0 0 {name=l133 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 2720 1400 0 0 {name=l134 sig_type=std_logic lab=vss}
T {recharge to the filtered control bias, 2 um to refill the sense node and its wiring within a phase at ss cold} 2760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1660 0 0 {name=CMBP model=cap_mim_m3_1 W=2 L=2 MF=24 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 100 1630 0 0 {name=l135 sig_type=std_logic lab=ubp}
C {lab_pin.sym} 100 1690 0 0 {name=l136 sig_type=std_logic lab=kb}
T {sense capacitor} 160 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1660 0 0 {name=MMOBP
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 1630 0 0 {name=l137 sig_type=std_logic lab=rp}
C {lab_pin.sym} 600 1660 0 0 {name=l138 sig_type=std_logic lab=pax}
C {lab_pin.sym} 640 1690 0 0 {name=l139 sig_type=std_logic lab=ubp}
C {lab_pin.sym} 640 1660 0 0 {name=l140 sig_type=std_logic lab=vss}
T {output tap, 4 um for the drawn cell's common-mode margin} 680 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 1660 0 0 {name=MMVBP
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1160 1630 0 0 {name=l141 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 1660 0 0 {name=l142 sig_type=std_logic lab=psx}
C {lab_pin.sym} 1160 1690 0 0 {name=l143 sig_type=std_logic lab=ubp}
C {lab_pin.sym} 1160 1660 0 0 {name=l144 sig_type=std_logic lab=vss}
T {recharge to vcm} 1200 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1660 0 0 {name=CMBN model=cap_mim_m3_1 W=2 L=2 MF=24 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 1660 1630 0 0 {name=l145 sig_type=std_logic lab=ubn}
C {lab_pin.sym} 1660 1690 0 0 {name=l146 sig_type=std_logic lab=kb}
T {sense capacitor} 1720 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 1660 0 0 {name=MMOBN
L=0.5
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2200 1630 0 0 {name=l147 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2160 1660 0 0 {name=l148 sig_type=std_logic lab=pax}
C {lab_pin.sym} 2200 1690 0 0 {name=l149 sig_type=std_logic lab=ubn}
C {lab_pin.sym} 2200 1660 0 0 {name=l150 sig_type=std_logic lab=vss}
T {output tap, 4 um for the drawn cell's common-mode margin} 2240 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1660 0 0 {name=MMVBN
L=0.5
W=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2720 1630 0 0 {name=l151 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2680 1660 0 0 {name=l152 sig_type=std_logic lab=psx}
C {lab_pin.sym} 2720 1690 0 0 {name=l153 sig_type=std_logic lab=ubn}
C {lab_pin.sym} 2720 1660 0 0 {name=l154 sig_type=std_logic lab=vss}
T {recharge to vcm} 2760 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1920 0 0 {name=MMCB
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 1890 0 0 {name=l155 sig_type=std_logic lab=kb}
C {lab_pin.sym} 80 1920 0 0 {name=l156 sig_type=std_logic lab=pa}
C {lab_pin.sym} 120 1950 0 0 {name=l157 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 120 1920 0 0 {name=l158 sig_type=std_logic lab=vss}
T {control tap, 0.84 um for the drawn cell's common-mode margin, lvt to conduct at a high ctrl when cold} 160 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1920 0 0 {name=MMBB
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1890 0 0 {name=l159 sig_type=std_logic lab=kb}
C {lab_pin.sym} 600 1920 0 0 {name=l160 sig_type=std_logic lab=ps}
C {lab_pin.sym} 640 1950 0 0 {name=l161 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 640 1920 0 0 {name=l162 sig_type=std_logic lab=vss}
T {recharge to the filtered control bias, 2 um to refill the sense node and its wiring within a phase at ss cold} 680 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1920 0 0 {name=MMR1
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1160 1890 0 0 {name=l163 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1120 1920 0 0 {name=l164 sig_type=std_logic lab=psb}
C {lab_pin.sym} 1160 1950 0 0 {name=l165 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 1160 1920 0 0 {name=l166 sig_type=std_logic lab=vss}
T {control reset in the gap, lvt to settle within it from the 0.93 V that the taps leave after a rail at ss cold} 1200 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 1920 0 0 {name=MMR2
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1680 1890 0 0 {name=l167 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 1640 1920 0 0 {name=l168 sig_type=std_logic lab=pab}
C {lab_pin.sym} 1680 1950 0 0 {name=l169 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1680 1920 0 0 {name=l170 sig_type=std_logic lab=vss}
T {control reset in the gap, lvt like MMR1} 1720 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 1920 0 0 {name=MMD1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2200 1890 0 0 {name=l171 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 2160 1920 0 0 {name=l172 sig_type=std_logic lab=ps}
C {lab_pin.sym} 2200 1950 0 0 {name=l173 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 2200 1920 0 0 {name=l174 sig_type=std_logic lab=vss}
T {dummy, takes the charge of MMR1, lvt to match it} 2240 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1920 0 0 {name=MMD2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 1890 0 0 {name=l175 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 2680 1920 0 0 {name=l176 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2720 1950 0 0 {name=l177 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 2720 1920 0 0 {name=l178 sig_type=std_logic lab=vss}
T {dummy, takes the charge of MMR2, lvt to match it} 2760 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2180 0 0 {name=RCB1 L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 2150 0 0 {name=l356 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 100 2210 0 0 {name=l357 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 80 2180 0 0 {name=l358 sig_type=std_logic lab=vss}
T {first filter section with MCF, whose load also damps the replica loop} 160 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2180 0 0 {name=MCF
L=20
W=120
nf=12
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 2150 0 0 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 2180 0 0 {name=l360 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 640 2210 0 0 {name=l361 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2180 0 0 {name=l362 sig_type=std_logic lab=vss}
T {about 20 pF, unchanged, as the replica loop was compensated with this load} 680 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 2180 0 0 {name=CBP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 1140 2150 0 0 {name=l186 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1140 2210 0 0 {name=l187 sig_type=std_logic lab=tp}
T {bridge, one unit} 1200 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2180 0 0 {name=MTP
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 2150 0 0 {name=l188 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1640 2180 0 0 {name=l189 sig_type=std_logic lab=pse}
C {lab_pin.sym} 1680 2210 0 0 {name=l190 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 1680 2180 0 0 {name=l191 sig_type=std_logic lab=vss}
T {trim node reset with the summing node} 1720 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 2180 0 0 {name=CT0P model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 2180 2150 0 0 {name=l192 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2180 2210 0 0 {name=l193 sig_type=std_logic lab=g0p}
T {trim group 1} 2240 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2180 0 0 {name=MTN0P
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 2150 0 0 {name=l194 sig_type=std_logic lab=g0p}
C {lab_pin.sym} 2680 2180 0 0 {name=l195 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2720 2210 0 0 {name=l196 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2720 2180 0 0 {name=l197 sig_type=std_logic lab=vss}
T {set group follows Cf} 2760 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2440 0 0 {name=MTP0P
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 2470 0 0 {name=l198 sig_type=std_logic lab=g0p}
C {lab_pin.sym} 80 2440 0 0 {name=l199 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 120 2410 0 0 {name=l200 sig_type=std_logic lab=fp}
C {lab_pin.sym} 120 2440 0 0 {name=l201 sig_type=std_logic lab=vdd}
T {set group follows Cf} 160 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2440 0 0 {name=MTB0P
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 2410 0 0 {name=l202 sig_type=std_logic lab=g0p}
C {lab_pin.sym} 600 2440 0 0 {name=l203 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 640 2470 0 0 {name=l204 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 640 2440 0 0 {name=l205 sig_type=std_logic lab=vss}
T {clear group at the input bias} 680 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 2440 0 0 {name=CT1P model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 1140 2410 0 0 {name=l206 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1140 2470 0 0 {name=l207 sig_type=std_logic lab=g1p}
T {trim group 2} 1200 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2440 0 0 {name=MTN1P
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 2410 0 0 {name=l208 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 1640 2440 0 0 {name=l209 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1680 2470 0 0 {name=l210 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1680 2440 0 0 {name=l211 sig_type=std_logic lab=vss}
T {set group follows Cf} 1720 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 2440 0 0 {name=MTP1P
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 2470 0 0 {name=l212 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 2160 2440 0 0 {name=l213 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 2200 2410 0 0 {name=l214 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2200 2440 0 0 {name=l215 sig_type=std_logic lab=vdd}
T {set group follows Cf} 2240 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2440 0 0 {name=MTB1P
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 2410 0 0 {name=l216 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 2680 2440 0 0 {name=l217 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 2720 2470 0 0 {name=l218 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 2720 2440 0 0 {name=l219 sig_type=std_logic lab=vss}
T {clear group at the input bias} 2760 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2700 0 0 {name=CT2P model=cap_mim_m3_1 W=2 L=2 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 100 2670 0 0 {name=l220 sig_type=std_logic lab=tp}
C {lab_pin.sym} 100 2730 0 0 {name=l221 sig_type=std_logic lab=g2p}
T {trim group 4} 160 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2700 0 0 {name=MTN2P
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 2670 0 0 {name=l222 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 600 2700 0 0 {name=l223 sig_type=std_logic lab=t2}
C {lab_pin.sym} 640 2730 0 0 {name=l224 sig_type=std_logic lab=fp}
C {lab_pin.sym} 640 2700 0 0 {name=l225 sig_type=std_logic lab=vss}
T {set group follows Cf} 680 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2700 0 0 {name=MTP2P
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 2730 0 0 {name=l226 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 1120 2700 0 0 {name=l227 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1160 2670 0 0 {name=l228 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1160 2700 0 0 {name=l229 sig_type=std_logic lab=vdd}
T {set group follows Cf} 1200 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2700 0 0 {name=MTB2P
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 2670 0 0 {name=l230 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 1640 2700 0 0 {name=l231 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1680 2730 0 0 {name=l232 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 1680 2700 0 0 {name=l233 sig_type=std_logic lab=vss}
T {clear group at the input bias} 1720 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 2700 0 0 {name=CT3P model=cap_mim_m3_1 W=2 L=2 MF=8 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 2180 2670 0 0 {name=l234 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2180 2730 0 0 {name=l235 sig_type=std_logic lab=g3p}
T {trim group 8} 2240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2700 0 0 {name=MTN3P
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 2670 0 0 {name=l236 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 2680 2700 0 0 {name=l237 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2720 2730 0 0 {name=l238 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2720 2700 0 0 {name=l239 sig_type=std_logic lab=vss}
T {set group follows Cf} 2760 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2960 0 0 {name=MTP3P
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 2990 0 0 {name=l240 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 80 2960 0 0 {name=l241 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 120 2930 0 0 {name=l242 sig_type=std_logic lab=fp}
C {lab_pin.sym} 120 2960 0 0 {name=l243 sig_type=std_logic lab=vdd}
T {set group follows Cf} 160 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2960 0 0 {name=MTB3P
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 2930 0 0 {name=l244 sig_type=std_logic lab=g3p}
C {lab_pin.sym} 600 2960 0 0 {name=l245 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 640 2990 0 0 {name=l246 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 640 2960 0 0 {name=l247 sig_type=std_logic lab=vss}
T {clear group at the input bias} 680 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 2960 0 0 {name=CBN model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 1140 2930 0 0 {name=l248 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1140 2990 0 0 {name=l249 sig_type=std_logic lab=tn}
T {bridge, one unit} 1200 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2960 0 0 {name=MTN
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 2930 0 0 {name=l250 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1640 2960 0 0 {name=l251 sig_type=std_logic lab=pse}
C {lab_pin.sym} 1680 2990 0 0 {name=l252 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 1680 2960 0 0 {name=l253 sig_type=std_logic lab=vss}
T {trim node reset with the summing node} 1720 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 2960 0 0 {name=CT0N model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 2180 2930 0 0 {name=l254 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2180 2990 0 0 {name=l255 sig_type=std_logic lab=g0n}
T {trim group 1} 2240 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2960 0 0 {name=MTN0N
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 2930 0 0 {name=l256 sig_type=std_logic lab=g0n}
C {lab_pin.sym} 2680 2960 0 0 {name=l257 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2720 2990 0 0 {name=l258 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2720 2960 0 0 {name=l259 sig_type=std_logic lab=vss}
T {set group follows Cf} 2760 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3220 0 0 {name=MTP0N
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 3250 0 0 {name=l260 sig_type=std_logic lab=g0n}
C {lab_pin.sym} 80 3220 0 0 {name=l261 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 120 3190 0 0 {name=l262 sig_type=std_logic lab=fn}
C {lab_pin.sym} 120 3220 0 0 {name=l263 sig_type=std_logic lab=vdd}
T {set group follows Cf} 160 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3220 0 0 {name=MTB0N
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 3190 0 0 {name=l264 sig_type=std_logic lab=g0n}
C {lab_pin.sym} 600 3220 0 0 {name=l265 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 640 3250 0 0 {name=l266 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 640 3220 0 0 {name=l267 sig_type=std_logic lab=vss}
T {clear group at the input bias} 680 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 3220 0 0 {name=CT1N model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 1140 3190 0 0 {name=l268 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1140 3250 0 0 {name=l269 sig_type=std_logic lab=g1n}
T {trim group 2} 1200 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 3220 0 0 {name=MTN1N
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 3190 0 0 {name=l270 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 1640 3220 0 0 {name=l271 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1680 3250 0 0 {name=l272 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1680 3220 0 0 {name=l273 sig_type=std_logic lab=vss}
T {set group follows Cf} 1720 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 3220 0 0 {name=MTP1N
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 3250 0 0 {name=l274 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 2160 3220 0 0 {name=l275 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 2200 3190 0 0 {name=l276 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2200 3220 0 0 {name=l277 sig_type=std_logic lab=vdd}
T {set group follows Cf} 2240 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3220 0 0 {name=MTB1N
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 3190 0 0 {name=l278 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 2680 3220 0 0 {name=l279 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 2720 3250 0 0 {name=l280 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 2720 3220 0 0 {name=l281 sig_type=std_logic lab=vss}
T {clear group at the input bias} 2760 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 3480 0 0 {name=CT2N model=cap_mim_m3_1 W=2 L=2 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 100 3450 0 0 {name=l282 sig_type=std_logic lab=tn}
C {lab_pin.sym} 100 3510 0 0 {name=l283 sig_type=std_logic lab=g2n}
T {trim group 4} 160 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3480 0 0 {name=MTN2N
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 3450 0 0 {name=l284 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 600 3480 0 0 {name=l285 sig_type=std_logic lab=t2}
C {lab_pin.sym} 640 3510 0 0 {name=l286 sig_type=std_logic lab=fn}
C {lab_pin.sym} 640 3480 0 0 {name=l287 sig_type=std_logic lab=vss}
T {set group follows Cf} 680 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 3480 0 0 {name=MTP2N
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 3510 0 0 {name=l288 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 1120 3480 0 0 {name=l289 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1160 3450 0 0 {name=l290 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1160 3480 0 0 {name=l291 sig_type=std_logic lab=vdd}
T {set group follows Cf} 1200 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 3480 0 0 {name=MTB2N
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 3450 0 0 {name=l292 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 1640 3480 0 0 {name=l293 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1680 3510 0 0 {name=l294 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 1680 3480 0 0 {name=l295 sig_type=std_logic lab=vss}
T {clear group at the input bias} 1720 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 3480 0 0 {name=CT3N model=cap_mim_m3_1 W=2 L=2 MF=8 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {lab_pin.sym} 2180 3450 0 0 {name=l296 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2180 3510 0 0 {name=l297 sig_type=std_logic lab=g3n}
T {trim group 8} 2240 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3480 0 0 {name=MTN3N
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 3450 0 0 {name=l298 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 2680 3480 0 0 {name=l299 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2720 3510 0 0 {name=l300 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2720 3480 0 0 {name=l301 sig_type=std_logic lab=vss}
T {set group follows Cf} 2760 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3740 0 0 {name=MTP3N
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 3770 0 0 {name=l302 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 80 3740 0 0 {name=l303 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 120 3710 0 0 {name=l304 sig_type=std_logic lab=fn}
C {lab_pin.sym} 120 3740 0 0 {name=l305 sig_type=std_logic lab=vdd}
T {set group follows Cf} 160 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3740 0 0 {name=MTB3N
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 3710 0 0 {name=l306 sig_type=std_logic lab=g3n}
C {lab_pin.sym} 600 3740 0 0 {name=l307 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 640 3770 0 0 {name=l308 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 640 3740 0 0 {name=l309 sig_type=std_logic lab=vss}
T {clear group at the input bias} 680 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 3740 0 0 {name=MIN0
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 3710 0 0 {name=l310 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 1120 3740 0 0 {name=l311 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1160 3770 0 0 {name=l312 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 3740 0 0 {name=l313 sig_type=std_logic lab=vss}
T {trim complement} 1200 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 3740 0 0 {name=MIP0
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 3770 0 0 {name=l314 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 1640 3740 0 0 {name=l315 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1680 3710 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 3740 0 0 {name=l317 sig_type=std_logic lab=vdd}
T {trim complement} 1720 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 3740 0 0 {name=MIN1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 3710 0 0 {name=l318 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 2160 3740 0 0 {name=l319 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2200 3770 0 0 {name=l320 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 3740 0 0 {name=l321 sig_type=std_logic lab=vss}
T {trim complement} 2240 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3740 0 0 {name=MIP1
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 3770 0 0 {name=l322 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 2680 3740 0 0 {name=l323 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2720 3710 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 3740 0 0 {name=l325 sig_type=std_logic lab=vdd}
T {trim complement} 2760 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4000 0 0 {name=MIN2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 3970 0 0 {name=l326 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 80 4000 0 0 {name=l327 sig_type=std_logic lab=t2}
C {lab_pin.sym} 120 4030 0 0 {name=l328 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 4000 0 0 {name=l329 sig_type=std_logic lab=vss}
T {trim complement} 160 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 4000 0 0 {name=MIP2
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 4030 0 0 {name=l330 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 600 4000 0 0 {name=l331 sig_type=std_logic lab=t2}
C {lab_pin.sym} 640 3970 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 4000 0 0 {name=l333 sig_type=std_logic lab=vdd}
T {trim complement} 680 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 4000 0 0 {name=MIN3
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 3970 0 0 {name=l334 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 1120 4000 0 0 {name=l335 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1160 4030 0 0 {name=l336 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 4000 0 0 {name=l337 sig_type=std_logic lab=vss}
T {trim complement} 1200 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 4000 0 0 {name=MIP3
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 4030 0 0 {name=l338 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 1640 4000 0 0 {name=l339 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1680 3970 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 4000 0 0 {name=l341 sig_type=std_logic lab=vdd}
T {trim complement} 1720 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 4000 0 0 {name=RCB2 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 3970 0 0 {name=l363 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 2180 4030 0 0 {name=l364 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 2160 4000 0 0 {name=l365 sig_type=std_logic lab=vss}
T {second filter section, with RCB3} 2240 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 4000 0 0 {name=RCB3 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 3970 0 0 {name=l366 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 2700 4030 0 0 {name=l367 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 2680 4000 0 0 {name=l368 sig_type=std_logic lab=vss}
T {second filter section, 17 kohm in two segments} 2760 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4260 0 0 {name=MCS
L=20
W=80
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 4230 0 0 {name=l369 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 4260 0 0 {name=l370 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 120 4290 0 0 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 4260 0 0 {name=l372 sig_type=std_logic lab=vss}
T {about 13 pF on the refresh bias, 230 ns behind MCF: holds vbf through the replica's dip after a rail} 160 4300 0 0 0.2 0.2 {}
