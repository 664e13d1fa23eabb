v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p2 lab=inn}
C {opin.sym} -200 140 0 0 {name=p3 lab=outp}
C {opin.sym} -200 160 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 180 0 0 {name=p5 lab=ctrl}
C {iopin.sym} -200 200 0 0 {name=p6 lab=pgp}
C {iopin.sym} -200 220 0 0 {name=p7 lab=pgn}
C {opin.sym} -200 240 0 0 {name=p8 lab=vbin}
C {opin.sym} -200 260 0 0 {name=p9 lab=vbcm}
C {ipin.sym} -200 280 0 0 {name=p10 lab=ps}
C {ipin.sym} -200 300 0 0 {name=p11 lab=pa}
C {ipin.sym} -200 320 0 0 {name=p12 lab=ibias}
C {iopin.sym} -200 340 0 0 {name=p13 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MB0
L=1
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 0 {name=l1 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 uA input, 2 uA/um, finger of MNS} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MB0C
L=0.5
W=3.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 70 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=vgnc}
C {lab_pin.sym} 640 130 0 0 {name=l7 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 640 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {holds MB0 at the Vds of MNS} 680 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MB1
L=1
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 70 0 0 {name=l9 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 1120 100 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1160 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA into the PMOS master} 1200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 100 0 0 {name=MBP
L=2
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 130 0 0 {name=l13 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1640 100 0 0 {name=l14 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 1680 70 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS master, 0.5 uA/um, finger of MT} 1720 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 100 0 0 {name=MBPC
L=0.5
W=5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2200 130 0 0 {name=l17 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 2160 100 0 0 {name=l18 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 2200 70 0 0 {name=l19 sig_type=std_logic lab=nbp}
C {lab_pin.sym} 2200 100 0 0 {name=l20 sig_type=std_logic lab=nbp}
T {input pair replica, holds MBP at the Vds of MT} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MB2
L=1
W=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 70 0 0 {name=l21 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 2680 100 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2720 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {40 uA into the output PMOS replica, stiff against the reset charge} 2760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=MPR
L=0.5
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 390 0 0 {name=l25 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 80 360 0 0 {name=l26 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 120 330 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 360 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {output PMOS replica, 4 uA/um like MOP} 160 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 360 0 0 {name=MB3
L=2
W=80
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 390 0 0 {name=l29 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 600 360 0 0 {name=l30 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 640 330 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 360 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {40 uA into the first-stage output replica} 680 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 360 0 0 {name=MRN
L=0.5
W=12
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1160 330 0 0 {name=l33 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1120 360 0 0 {name=l34 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1160 390 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 360 0 0 {name=l36 sig_type=std_logic lab=vss}
T {output NMOS replica, 3.3 uA/um like MON} 1200 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 360 0 0 {name=MRT
L=2
W=20
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 390 0 0 {name=l37 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1640 360 0 0 {name=l38 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 1680 330 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 360 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {half-circuit replica at 1/6 of stage 1: tail} 1720 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 360 0 0 {name=MRCM
L=0.5
W=5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 390 0 0 {name=l41 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2160 360 0 0 {name=l42 sig_type=std_logic lab=cmdr}
C {lab_pin.sym} 2200 330 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 360 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {replica: CMFB mirror output} 2240 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 360 0 0 {name=MRCD
L=0.5
W=2.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 390 0 0 {name=l45 sig_type=std_logic lab=cmdr}
C {lab_pin.sym} 2680 360 0 0 {name=l46 sig_type=std_logic lab=cmdr}
C {lab_pin.sym} 2720 330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 360 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {replica: CMFB mirror input} 2760 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MRCC
L=0.15
W=1.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 590 0 0 {name=l49 sig_type=std_logic lab=cmdr}
C {lab_pin.sym} 80 620 0 0 {name=l50 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 120 650 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 620 0 0 {name=l52 sig_type=std_logic lab=vss}
T {replica: CMFB device, gate is the control bias} 160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 620 0 0 {name=MRI
L=0.5
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 650 0 0 {name=l53 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 600 620 0 0 {name=l54 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 640 590 0 0 {name=l55 sig_type=std_logic lab=sr}
C {lab_pin.sym} 640 620 0 0 {name=l56 sig_type=std_logic lab=sr}
T {replica: input device} 680 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 620 0 0 {name=MRPC
L=0.5
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1160 650 0 0 {name=l57 sig_type=std_logic lab=o1r}
C {lab_pin.sym} 1120 620 0 0 {name=l58 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1160 590 0 0 {name=l59 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 1160 620 0 0 {name=l60 sig_type=std_logic lab=d1r}
T {replica: PMOS cascode} 1200 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 620 0 0 {name=MRNC
L=0.5
W=6.75
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 590 0 0 {name=l61 sig_type=std_logic lab=o1r}
C {lab_pin.sym} 1640 620 0 0 {name=l62 sig_type=std_logic lab=vgnc}
C {lab_pin.sym} 1680 650 0 0 {name=l63 sig_type=std_logic lab=ncr}
C {lab_pin.sym} 1680 620 0 0 {name=l64 sig_type=std_logic lab=vss}
T {replica: NMOS cascode} 1720 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 620 0 0 {name=MRNS
L=1
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 590 0 0 {name=l65 sig_type=std_logic lab=ncr}
C {lab_pin.sym} 2160 620 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2200 650 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 620 0 0 {name=l68 sig_type=std_logic lab=vss}
T {replica: sink, finger of MNS} 2240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 620 0 0 {name=MRON
L=0.5
W=5.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 590 0 0 {name=l69 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2680 620 0 0 {name=l70 sig_type=std_logic lab=o1r}
C {lab_pin.sym} 2720 650 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 620 0 0 {name=l72 sig_type=std_logic lab=vss}
T {replica: output NMOS, closes the loop that finds the control bias} 2760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 880 0 0 {name=MROP
L=0.5
W=4.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 910 0 0 {name=l73 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 80 880 0 0 {name=l74 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 120 850 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 880 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {replica: output PMOS load} 160 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 880 0 0 {name=CRM model=cap_mim_m3_1 W=10 L=10 MF=3 spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l77 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 620 910 0 0 {name=l78 sig_type=std_logic lab=o1r}
T {Miller capacitor, replica loop crosses near 15 MHz} 680 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 880 0 0 {name=R0 W=0.35 L=8.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 850 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 910 0 0 {name=l80 sig_type=std_logic lab=vsr}
C {lab_pin.sym} 1120 880 0 0 {name=l81 sig_type=std_logic lab=vss}
T {tail headroom, 0.35 V at 40 uA} 1200 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 880 0 0 {name=MXD
L=0.5
W=20
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1680 910 0 0 {name=l82 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 1640 880 0 0 {name=l83 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 1680 850 0 0 {name=l84 sig_type=std_logic lab=vsr}
C {lab_pin.sym} 1680 880 0 0 {name=l85 sig_type=std_logic lab=vsr}
T {input pair replica at 2 uA/um, 40 uA keeps vbin stiff against the switch charge} 1720 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 880 0 0 {name=MB5
L=1
W=17.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 850 0 0 {name=l86 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 2160 880 0 0 {name=l87 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2200 910 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 880 0 0 {name=l89 sig_type=std_logic lab=vss}
T {35 uA, the rest of the replica current goes through R1} 2240 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 880 0 0 {name=MDX
L=10
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 850 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 880 0 0 {name=l91 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 2720 910 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 880 0 0 {name=l93 sig_type=std_logic lab=vss}
T {about 1.7 pF of decoupling on the input bias} 2760 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=MDR
L=10
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 1110 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1140 0 0 {name=l95 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 120 1170 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1140 0 0 {name=l97 sig_type=std_logic lab=vss}
T {decoupling of the replica level} 160 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1140 0 0 {name=MDP
L=10
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1170 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1140 0 0 {name=l99 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 640 1110 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1140 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {decoupling of the PMOS bias} 680 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 1140 0 0 {name=R1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1110 0 0 {name=l102 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 1140 1170 0 0 {name=l103 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1120 1140 0 0 {name=l104 sig_type=std_logic lab=vss}
T {sets the PMOS cascode gate 0.38 V under vbin} 1200 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1140 0 0 {name=MB6
L=1
W=2.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 1110 0 0 {name=l105 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1640 1140 0 0 {name=l106 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1680 1170 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1140 0 0 {name=l108 sig_type=std_logic lab=vss}
T {5 uA through R1} 1720 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 1140 0 0 {name=MB7
L=2
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 1170 0 0 {name=l109 sig_type=std_logic lab=vgnc}
C {lab_pin.sym} 2160 1140 0 0 {name=l110 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 2200 1110 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1140 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {5 uA into the NMOS cascode bias} 2240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1140 0 0 {name=R2 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 1110 0 0 {name=l113 sig_type=std_logic lab=vgnc}
C {lab_pin.sym} 2700 1170 0 0 {name=l114 sig_type=std_logic lab=vgd}
C {lab_pin.sym} 2680 1140 0 0 {name=l115 sig_type=std_logic lab=vss}
T {about 0.25 V of Vds for MNS} 2760 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MGD
L=0.5
W=1.75
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 1370 0 0 {name=l116 sig_type=std_logic lab=vgd}
C {lab_pin.sym} 80 1400 0 0 {name=l117 sig_type=std_logic lab=vgd}
C {lab_pin.sym} 120 1430 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1400 0 0 {name=l119 sig_type=std_logic lab=vss}
T {cascode replica at the density of MNC} 160 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1400 0 0 {name=MT
L=2
W=120
nf=12
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 1430 0 0 {name=l120 sig_type=std_logic lab=s}
C {lab_pin.sym} 600 1400 0 0 {name=l121 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 640 1370 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1400 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {fixed tail, 0.5 uA/um and 10 um fingers like the replica} 680 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1400 0 0 {name=MCD
L=0.5
W=15
nf=12
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 1430 0 0 {name=l124 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1120 1400 0 0 {name=l125 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1160 1370 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1400 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {CMFB mirror input, short for a fast mirror pole} 1200 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1400 0 0 {name=MCM
L=0.5
W=30
nf=12
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 1430 0 0 {name=l128 sig_type=std_logic lab=s}
C {lab_pin.sym} 1640 1400 0 0 {name=l129 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 1680 1370 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1400 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {CMFB current into the tail, 1:2} 1720 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1400 0 0 {name=MCC
L=0.15
W=7.5
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 1370 0 0 {name=l132 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 2160 1400 0 0 {name=l133 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 2200 1430 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1400 0 0 {name=l135 sig_type=std_logic lab=vss}
T {CMFB device, 4 uA/um to keep the common-mode loop gain down} 2240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1400 0 0 {name=MIP
L=0.5
W=30
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 1430 0 0 {name=l136 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 2680 1400 0 0 {name=l137 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2720 1370 0 0 {name=l138 sig_type=std_logic lab=s}
C {lab_pin.sym} 2720 1400 0 0 {name=l139 sig_type=std_logic lab=s}
T {input pair, 2 uA/um, bulk on the tail node} 2760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1660 0 0 {name=MIN
L=0.5
W=30
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 1690 0 0 {name=l140 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 80 1660 0 0 {name=l141 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 1630 0 0 {name=l142 sig_type=std_logic lab=s}
C {lab_pin.sym} 120 1660 0 0 {name=l143 sig_type=std_logic lab=s}
T {input pair, 2 uA/um, bulk on the tail node} 160 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1660 0 0 {name=MPCP
L=0.5
W=30
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 1690 0 0 {name=l144 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 600 1660 0 0 {name=l145 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 640 1630 0 0 {name=l146 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 640 1660 0 0 {name=l147 sig_type=std_logic lab=d1p}
T {PMOS cascode, same density as the pair} 680 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1660 0 0 {name=MPCN
L=0.5
W=30
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1160 1690 0 0 {name=l148 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1120 1660 0 0 {name=l149 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1160 1630 0 0 {name=l150 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1160 1660 0 0 {name=l151 sig_type=std_logic lab=d1n}
T {PMOS cascode, same density as the pair} 1200 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1660 0 0 {name=MNCP
L=0.5
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 1630 0 0 {name=l152 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1640 1660 0 0 {name=l153 sig_type=std_logic lab=vgnc}
C {lab_pin.sym} 1680 1690 0 0 {name=l154 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1680 1660 0 0 {name=l155 sig_type=std_logic lab=vss}
T {NMOS cascode, 3 uA/um} 1720 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1660 0 0 {name=MNCN
L=0.5
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 1630 0 0 {name=l156 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 2160 1660 0 0 {name=l157 sig_type=std_logic lab=vgnc}
C {lab_pin.sym} 2200 1690 0 0 {name=l158 sig_type=std_logic lab=ncn}
C {lab_pin.sym} 2200 1660 0 0 {name=l159 sig_type=std_logic lab=vss}
T {NMOS cascode, 3 uA/um} 2240 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1660 0 0 {name=MNSP
L=1
W=30
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 1630 0 0 {name=l160 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 2680 1660 0 0 {name=l161 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2720 1690 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1660 0 0 {name=l163 sig_type=std_logic lab=vss}
T {first-stage sink, mirror of MB0} 2760 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1920 0 0 {name=MNSN
L=1
W=30
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 1890 0 0 {name=l164 sig_type=std_logic lab=ncn}
C {lab_pin.sym} 80 1920 0 0 {name=l165 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 1950 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1920 0 0 {name=l167 sig_type=std_logic lab=vss}
T {first-stage sink, mirror of MB0} 160 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1920 0 0 {name=CCP model=cap_mim_m3_1 W=10 L=10 MF=3 spiceprefix=X}
C {lab_pin.sym} 620 1890 0 0 {name=l168 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 1950 0 0 {name=l169 sig_type=std_logic lab=ncp}
T {cascode compensation into the NMOS cascode source} 680 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1920 0 0 {name=CCN model=cap_mim_m3_1 W=10 L=10 MF=3 spiceprefix=X}
C {lab_pin.sym} 1140 1890 0 0 {name=l170 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 1950 0 0 {name=l171 sig_type=std_logic lab=ncn}
T {cascode compensation into the NMOS cascode source} 1200 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 1920 0 0 {name=MONP
L=0.5
W=54
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1680 1890 0 0 {name=l172 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1640 1920 0 0 {name=l173 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1680 1950 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1920 0 0 {name=l175 sig_type=std_logic lab=vss}
T {output NMOS, 3.3 uA/um, gate on the first stage} 1720 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 1920 0 0 {name=MONN
L=0.5
W=54
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2200 1890 0 0 {name=l176 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2160 1920 0 0 {name=l177 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 2200 1950 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1920 0 0 {name=l179 sig_type=std_logic lab=vss}
T {output NMOS, 3.3 uA/um, gate on the first stage} 2240 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1920 0 0 {name=MOPP
L=0.5
W=45
nf=5
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 1950 0 0 {name=l180 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2680 1920 0 0 {name=l181 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 2720 1890 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1920 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {output PMOS, 4 uA/um, gate through the level shift} 2760 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2180 0 0 {name=MOPN
L=0.5
W=45
nf=5
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 2210 0 0 {name=l184 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 2180 0 0 {name=l185 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 120 2150 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 2180 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {output PMOS, 4 uA/um, gate through the level shift} 160 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 2180 0 0 {name=CLP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 2150 0 0 {name=l188 sig_type=std_logic lab=lsp}
C {lab_pin.sym} 620 2210 0 0 {name=l189 sig_type=std_logic lab=pgp}
T {level shift, about twice the PMOS gate} 680 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 2180 0 0 {name=CLN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 2150 0 0 {name=l190 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 1140 2210 0 0 {name=l191 sig_type=std_logic lab=pgn}
T {level shift, about twice the PMOS gate} 1200 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2180 0 0 {name=MSAP
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 2150 0 0 {name=l192 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1640 2180 0 0 {name=l193 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1680 2210 0 0 {name=l194 sig_type=std_logic lab=lsp}
C {lab_pin.sym} 1680 2180 0 0 {name=l195 sig_type=std_logic lab=vss}
T {joins the level shift in amplify} 1720 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 2180 0 0 {name=MSAN
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 2150 0 0 {name=l196 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 2160 2180 0 0 {name=l197 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2200 2210 0 0 {name=l198 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 2200 2180 0 0 {name=l199 sig_type=std_logic lab=vss}
T {joins the level shift in amplify} 2240 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2180 0 0 {name=MSRP
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2720 2150 0 0 {name=l200 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2680 2180 0 0 {name=l201 sig_type=std_logic lab=ps}
C {lab_pin.sym} 2720 2210 0 0 {name=l202 sig_type=std_logic lab=lsp}
C {lab_pin.sym} 2720 2180 0 0 {name=l203 sig_type=std_logic lab=vss}
T {charges the level shift from the replica} 2760 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2440 0 0 {name=MSRN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 2410 0 0 {name=l204 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 80 2440 0 0 {name=l205 sig_type=std_logic lab=ps}
C {lab_pin.sym} 120 2470 0 0 {name=l206 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 120 2440 0 0 {name=l207 sig_type=std_logic lab=vss}
T {charges the level shift from the replica} 160 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2440 0 0 {name=MSBP
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 2410 0 0 {name=l208 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 600 2440 0 0 {name=l209 sig_type=std_logic lab=ps}
C {lab_pin.sym} 640 2470 0 0 {name=l210 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 640 2440 0 0 {name=l211 sig_type=std_logic lab=vss}
T {PMOS gate to its bias in reset} 680 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2440 0 0 {name=MSBN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 2410 0 0 {name=l212 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 1120 2440 0 0 {name=l213 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1160 2470 0 0 {name=l214 sig_type=std_logic lab=pgn}
C {lab_pin.sym} 1160 2440 0 0 {name=l215 sig_type=std_logic lab=vss}
T {PMOS gate to its bias in reset} 1200 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2440 0 0 {name=MEQ
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 2410 0 0 {name=l216 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1640 2440 0 0 {name=l217 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1680 2470 0 0 {name=l218 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1680 2440 0 0 {name=l219 sig_type=std_logic lab=vss}
T {equalizes the first-stage outputs in reset} 1720 2480 0 0 0.2 0.2 {}
