v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {opin.sym} -400 40 0 0 {name=p3 lab=outp}
C {opin.sym} -400 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p5 lab=ctrl}
C {iopin.sym} -400 100 0 0 {name=p6 lab=pgp}
C {iopin.sym} -400 120 0 0 {name=p7 lab=pgn}
C {opin.sym} -400 140 0 0 {name=p8 lab=vbin}
C {opin.sym} -400 160 0 0 {name=p9 lab=vbcm}
C {ipin.sym} -400 180 0 0 {name=p10 lab=ps}
C {ipin.sym} -400 200 0 0 {name=p11 lab=pa}
C {ipin.sym} -400 220 0 0 {name=p12 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 260 0 0 {name=p14 lab=vss}
T {Sizes are for stage 1 (k = 1). Stage 2 uses k = 0.5 and
stages 3 to 8 k = 0.25, which scale the signal path
and keep the bias and replicas at one size.} -400 300 0 0 0.2 0.2 {}
N -60 0 6300 0 {lab=vdd}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -60 940 6300 940 {lab=vss}
C {lab_pin.sym} -60 940 0 0 {name=l2 sig_type=std_logic lab=vss}
L 4 -80 -80 1840 -80 {dash=5}
L 4 1840 -80 1840 1020 {dash=5}
L 4 1840 1020 -80 1020 {dash=5}
L 4 -80 1020 -80 -80 {dash=5}
T {BIAS} -70 -72 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 130 0 0 {name=MBP
L=2
W=80
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 130 0 0 {name=l3 sig_type=std_logic lab=vbp0}
N 20 130 40 130 {lab=vdd}
N 40 130 40 100 {lab=vdd}
N 40 100 20 100 {lab=vdd}
T {PMOS master, 0.5 uA/um and
10 um fingers like MT; 40
uA lets vbp0 recover from
an overload within about
20 ns} 50 112 0 0 0.15 0.15 {layer=8}
N 20 0 20 100 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 280 0 0 {name=MBPC
L=0.5
W=30
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 280 0 0 {name=l4 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 20 280 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {input pair replica, bulk
on vdd like the pair,
holds MBP at the Vds of MT} 50 262 0 0 0.15 0.15 {layer=8}
N 20 160 20 250 {lab=nbp}
C {lab_pin.sym} 20 250 0 1 {name=l5 sig_type=std_logic lab=nbp}
C {sky130_fd_pr/nfet_01v8.sym} 0 730 0 0 {name=MB1
L=1
W=20
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 730 0 0 {name=l6 sig_type=std_logic lab=ibias}
N 20 730 40 730 {lab=vss}
N 40 730 40 760 {lab=vss}
N 40 760 20 760 {lab=vss}
T {40 uA into the PMOS master} 50 712 0 0 0.15 0.15 {layer=8}
N 20 310 20 700 {lab=vbp0}
C {lab_pin.sym} 20 700 0 1 {name=l7 sig_type=std_logic lab=vbp0}
N 20 760 20 940 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 580 0 0 {name=MB0C
L=0.5
W=6.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 580 0 0 {name=l8 sig_type=std_logic lab=vgnc}
C {lab_pin.sym} 220 580 0 1 {name=l9 sig_type=std_logic lab=vss}
T {lvt at the cascode
density, holds MB0 at the
Vds of MNS} 250 562 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 220 550 0 1 {name=l10 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 200 730 0 0 {name=MB0
L=1
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 730 0 0 {name=l11 sig_type=std_logic lab=ibias}
N 220 730 240 730 {lab=vss}
N 240 730 240 760 {lab=vss}
N 240 760 220 760 {lab=vss}
T {10 uA input, 2 uA/um,
finger of MNS} 250 712 0 0 0.15 0.15 {layer=8}
N 220 610 220 700 {lab=nb0}
C {lab_pin.sym} 220 700 0 1 {name=l12 sig_type=std_logic lab=nb0}
N 220 760 220 940 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 130 0 0 {name=R0 L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 130 0 0 {name=l13 sig_type=std_logic lab=vss}
T {tail headroom, 0.37 V at
60 uA; short enough to
lift the tail node for the
PMOS cascodes when hot} 450 112 0 0 0.15 0.15 {layer=8}
N 420 0 420 100 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 280 0 0 {name=MXD
L=0.5
W=30
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 280 0 0 {name=l14 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 420 280 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {input pair replica at 1.3
uA/um, bulk on vdd like
the pair; its source vsr
stands for the tail node} 450 262 0 0 0.15 0.15 {layer=8}
N 420 160 420 250 {lab=vsr}
C {lab_pin.sym} 420 250 0 1 {name=l15 sig_type=std_logic lab=vsr}
C {sky130_fd_pr/nfet_01v8.sym} 400 730 0 0 {name=MB5
L=1
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 730 0 0 {name=l16 sig_type=std_logic lab=ibias}
N 420 730 440 730 {lab=vss}
N 440 730 440 760 {lab=vss}
N 440 760 420 760 {lab=vss}
T {40 uA keeps vbin stiff
against the switch charge} 450 712 0 0 0.15 0.15 {layer=8}
N 420 310 420 700 {lab=vbin}
C {lab_pin.sym} 420 700 0 1 {name=l17 sig_type=std_logic lab=vbin}
N 420 760 420 940 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 280 0 0 {name=MGC
L=2
W=14
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 280 0 0 {name=l18 sig_type=std_logic lab=vgc}
N 620 280 640 280 {lab=vsr}
N 640 280 640 250 {lab=vsr}
N 640 250 620 250 {lab=vsr}
T {wide diode at 9 times the
cascode current per square:
the pair keeps its Vdsat
plus about 0.13 V} 650 262 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 620 250 0 1 {name=l19 sig_type=std_logic lab=vsr}
C {sky130_fd_pr/nfet_01v8.sym} 600 730 0 0 {name=MB6
L=1
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 730 0 0 {name=l20 sig_type=std_logic lab=ibias}
N 620 730 640 730 {lab=vss}
N 640 730 640 760 {lab=vss}
N 640 760 620 760 {lab=vss}
T {20 uA into MGC, so vgc
recovers within a few ns
after an overload} 650 712 0 0 0.15 0.15 {layer=8}
N 620 310 620 700 {lab=vgc}
C {lab_pin.sym} 620 700 0 1 {name=l21 sig_type=std_logic lab=vgc}
N 620 760 620 940 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 130 0 0 {name=MB7
L=2
W=40
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 130 0 0 {name=l22 sig_type=std_logic lab=vbp0}
N 820 130 840 130 {lab=vdd}
N 840 130 840 100 {lab=vdd}
N 840 100 820 100 {lab=vdd}
T {20 uA into MGD, so vgnc
recovers within a few ns
after an overload} 850 112 0 0 0.15 0.15 {layer=8}
N 820 0 820 100 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 730 0 0 {name=MGD
L=0.5
W=1.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 730 0 0 {name=l23 sig_type=std_logic lab=vgnc}
N 820 730 840 730 {lab=vss}
N 840 730 840 760 {lab=vss}
N 840 760 820 760 {lab=vss}
T {short regular-Vt diode
over lvt cascodes: the Vt
step keeps MNS about 0.12
V over its Vdsat, hot or
cold} 850 712 0 0 0.15 0.15 {layer=8}
N 820 160 820 700 {lab=vgnc}
C {lab_pin.sym} 820 700 0 1 {name=l24 sig_type=std_logic lab=vgnc}
N 820 760 820 940 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 130 0 0 {name=MB3
L=2
W=80
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 130 0 0 {name=l25 sig_type=std_logic lab=vbp0}
N 1020 130 1040 130 {lab=vdd}
N 1040 130 1040 100 {lab=vdd}
N 1040 100 1020 100 {lab=vdd}
T {40 uA into the first-stage
output replica} 1050 112 0 0 0.15 0.15 {layer=8}
N 1020 0 1020 100 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 730 0 0 {name=MRN
L=0.5
W=24
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 730 0 0 {name=l26 sig_type=std_logic lab=vrep}
N 1020 730 1040 730 {lab=vss}
N 1040 730 1040 760 {lab=vss}
N 1040 760 1020 760 {lab=vss}
T {output NMOS replica, 1.7
uA/um like MON} 1050 712 0 0 0.15 0.15 {layer=8}
N 1020 160 1020 700 {lab=vrep}
C {lab_pin.sym} 1020 700 0 1 {name=l27 sig_type=std_logic lab=vrep}
N 1020 760 1020 940 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 130 0 0 {name=MPR
L=0.5
W=40
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 130 0 0 {name=l28 sig_type=std_logic lab=vbpo}
N 1220 130 1240 130 {lab=vdd}
N 1240 130 1240 100 {lab=vdd}
N 1240 100 1220 100 {lab=vdd}
T {output PMOS replica, 1
uA/um like MOP} 1250 112 0 0 0.15 0.15 {layer=8}
N 1220 0 1220 100 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 730 0 0 {name=MB2
L=1
W=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 730 0 0 {name=l29 sig_type=std_logic lab=ibias}
N 1220 730 1240 730 {lab=vss}
N 1240 730 1240 760 {lab=vss}
N 1240 760 1220 760 {lab=vss}
T {40 uA into the output PMOS
replica, stiff against the
reset charge} 1250 712 0 0 0.15 0.15 {layer=8}
N 1220 160 1220 700 {lab=vbpo}
C {lab_pin.sym} 1220 700 0 1 {name=l30 sig_type=std_logic lab=vbpo}
N 1220 760 1220 940 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 130 0 0 {name=MDP
L=10
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 130 0 0 {name=l31 sig_type=std_logic lab=vbpo}
N 1420 130 1440 130 {lab=vdd}
N 1440 130 1440 100 {lab=vdd}
N 1440 100 1420 100 {lab=vdd}
T {decoupling of the PMOS
bias} 1450 112 0 0 0.15 0.15 {layer=8}
N 1420 0 1420 100 {lab=vdd}
C {lab_pin.sym} 1420 160 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 580 0 0 {name=MDX
L=10
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 580 0 0 {name=l33 sig_type=std_logic lab=vbin}
N 1420 580 1440 580 {lab=vss}
N 1440 580 1440 610 {lab=vss}
N 1440 610 1420 610 {lab=vss}
T {about 1.7 pF of decoupling
on the input bias} 1450 562 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 1420 550 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1420 610 1420 940 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 730 0 0 {name=MDR
L=10
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 730 0 0 {name=l35 sig_type=std_logic lab=vrep}
N 1420 730 1440 730 {lab=vss}
N 1440 730 1440 760 {lab=vss}
N 1440 760 1420 760 {lab=vss}
T {decoupling of the replica
level} 1450 712 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 1420 700 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1420 760 1420 940 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 430 0 0 {name=MDPR
L=10
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 430 0 0 {name=l37 sig_type=std_logic lab=vbpr}
N 1620 430 1640 430 {lab=vdd}
N 1640 430 1640 400 {lab=vdd}
N 1640 400 1620 400 {lab=vdd}
T {decoupling of the replica
load gate} 1650 412 0 0 0.15 0.15 {layer=8}
N 1620 0 1620 400 {lab=vdd}
C {lab_pin.sym} 1620 460 0 1 {name=l38 sig_type=std_logic lab=vdd}
L 4 1920 -80 3300 -80 {dash=5}
L 4 3300 -80 3300 1020 {dash=5}
L 4 3300 1020 1920 1020 {dash=5}
L 4 1920 1020 1920 -80 {dash=5}
T {CONTROL BIAS REPLICA} 1930 -72 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2000 130 0 0 {name=MRCD
L=0.5
W=2.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 130 0 0 {name=l39 sig_type=std_logic lab=cmdr}
N 2020 130 2040 130 {lab=vdd}
N 2040 130 2040 100 {lab=vdd}
N 2040 100 2020 100 {lab=vdd}
T {replica: CMFB mirror input} 2050 112 0 0 0.15 0.15 {layer=8}
N 2020 0 2020 100 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 580 0 0 {name=MRCC
L=0.25
W=2.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1980 580 0 0 {name=l40 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2020 580 0 1 {name=l41 sig_type=std_logic lab=vss}
T {replica: CMFB device, gate
is the control bias} 2050 562 0 0 0.15 0.15 {layer=8}
N 2020 160 2020 550 {lab=cmdr}
C {lab_pin.sym} 2020 550 0 1 {name=l42 sig_type=std_logic lab=cmdr}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 730 0 0 {name=RCSR L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 730 0 0 {name=l43 sig_type=std_logic lab=vss}
T {replica degeneration, 12
times RCS} 2050 712 0 0 0.15 0.15 {layer=8}
N 2020 610 2020 700 {lab=cmsr}
C {lab_pin.sym} 2020 700 0 1 {name=l44 sig_type=std_logic lab=cmsr}
N 2020 760 2020 940 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 130 0 0 {name=MRCM
L=0.5
W=5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 130 0 0 {name=l45 sig_type=std_logic lab=cmdr}
N 2220 130 2240 130 {lab=vdd}
N 2240 130 2240 100 {lab=vdd}
N 2240 100 2220 100 {lab=vdd}
T {replica: CMFB mirror
output} 2250 112 0 0 0.15 0.15 {layer=8}
N 2220 0 2220 100 {lab=vdd}
C {lab_pin.sym} 2220 160 0 1 {name=l46 sig_type=std_logic lab=sr}
C {sky130_fd_pr/pfet_01v8.sym} 2400 130 0 0 {name=MRT
L=2
W=20
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2380 130 0 0 {name=l47 sig_type=std_logic lab=vbp0}
N 2420 130 2440 130 {lab=vdd}
N 2440 130 2440 100 {lab=vdd}
N 2440 100 2420 100 {lab=vdd}
T {half-circuit replica at
1/6 of stage 1: tail} 2450 112 0 0 0.15 0.15 {layer=8}
N 2420 0 2420 100 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 280 0 0 {name=MRI
L=0.5
W=15
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2380 280 0 0 {name=l48 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 2420 280 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {replica: input device,
bulk on vdd} 2450 262 0 0 0.15 0.15 {layer=8}
N 2420 160 2420 250 {lab=sr}
C {lab_pin.sym} 2420 250 0 1 {name=l49 sig_type=std_logic lab=sr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 430 0 0 {name=MRPC
L=0.5
W=30
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2380 430 0 0 {name=l50 sig_type=std_logic lab=vgc}
N 2420 430 2440 430 {lab=d1r}
N 2440 430 2440 400 {lab=d1r}
N 2440 400 2420 400 {lab=d1r}
T {replica: PMOS cascode} 2450 412 0 0 0.15 0.15 {layer=8}
N 2420 310 2420 400 {lab=d1r}
C {lab_pin.sym} 2420 400 0 1 {name=l51 sig_type=std_logic lab=d1r}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 580 0 0 {name=MRNC
L=0.5
W=13.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2380 580 0 0 {name=l52 sig_type=std_logic lab=vgnc}
C {lab_pin.sym} 2420 580 0 1 {name=l53 sig_type=std_logic lab=vss}
T {replica: NMOS cascode} 2450 562 0 0 0.15 0.15 {layer=8}
N 2420 460 2420 550 {lab=o1r}
C {lab_pin.sym} 2420 550 0 1 {name=l54 sig_type=std_logic lab=o1r}
C {sky130_fd_pr/nfet_01v8.sym} 2400 730 0 0 {name=MRNS
L=1
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2380 730 0 0 {name=l55 sig_type=std_logic lab=ibias}
N 2420 730 2440 730 {lab=vss}
N 2440 730 2440 760 {lab=vss}
N 2440 760 2420 760 {lab=vss}
T {replica: sink, finger of
MNS} 2450 712 0 0 0.15 0.15 {layer=8}
N 2420 610 2420 700 {lab=ncr}
C {lab_pin.sym} 2420 700 0 1 {name=l56 sig_type=std_logic lab=ncr}
N 2420 760 2420 940 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 130 0 0 {name=MROP
L=0.5
W=9
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2680 130 0 0 {name=l57 sig_type=std_logic lab=vbpr}
N 2720 130 2740 130 {lab=vdd}
N 2740 130 2740 100 {lab=vdd}
N 2740 100 2720 100 {lab=vdd}
T {replica: output PMOS load} 2750 112 0 0 0.15 0.15 {layer=8}
N 2720 0 2720 100 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 730 0 0 {name=MRON
L=0.5
W=5.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2680 730 0 0 {name=l58 sig_type=std_logic lab=o1r}
N 2720 730 2740 730 {lab=vss}
N 2740 730 2740 760 {lab=vss}
N 2740 760 2720 760 {lab=vss}
T {replica: output NMOS,
closes the loop that finds
the control bias} 2750 712 0 0 0.15 0.15 {layer=8}
N 2720 160 2720 700 {lab=vbcm}
C {lab_pin.sym} 2720 700 0 1 {name=l59 sig_type=std_logic lab=vbcm}
N 2720 760 2720 940 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2970 430 0 0 {name=CRM model=cap_mim_m3_1 W=10 L=10 MF=5 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
T {Miller capacitor, five units
against the drawn cell's
wiring on vbcm} 3000 412 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 2970 400 0 1 {name=l60 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2970 460 0 1 {name=l61 sig_type=std_logic lab=o1r}
C {sky130_fd_pr/pfet_01v8.sym} 3100 130 0 0 {name=MPRR
L=0.5
W=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3080 130 0 0 {name=l62 sig_type=std_logic lab=vbpr}
N 3120 130 3140 130 {lab=vdd}
N 3140 130 3140 100 {lab=vdd}
N 3140 100 3120 100 {lab=vdd}
T {own copy of the output
PMOS bias, so the level-
shift reset never kicks
the control bias} 3150 112 0 0 0.15 0.15 {layer=8}
N 3120 0 3120 100 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 730 0 0 {name=MB2R
L=1
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3080 730 0 0 {name=l63 sig_type=std_logic lab=ibias}
N 3120 730 3140 730 {lab=vss}
N 3140 730 3140 760 {lab=vss}
N 3140 760 3120 760 {lab=vss}
T {10 uA} 3150 712 0 0 0.15 0.15 {layer=8}
N 3120 160 3120 700 {lab=vbpr}
C {lab_pin.sym} 3120 700 0 1 {name=l64 sig_type=std_logic lab=vbpr}
N 3120 760 3120 940 {lab=vss}
L 4 3420 -80 4740 -80 {dash=5}
L 4 4740 -80 4740 1020 {dash=5}
L 4 4740 1020 3420 1020 {dash=5}
L 4 3420 1020 3420 -80 {dash=5}
T {INPUT STAGE AND CMFB} 3430 -72 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3700 130 0 0 {name=MT
L=2
W='240*k'
nf='max(1,floor(24*k))'
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3680 130 0 0 {name=l65 sig_type=std_logic lab=vbp0}
N 3720 130 3740 130 {lab=vdd}
N 3740 130 3740 100 {lab=vdd}
N 3740 100 3720 100 {lab=vdd}
T {fixed tail, 0.5 uA/um and
10 um fingers like the
replica} 3750 112 0 0 0.15 0.15 {layer=8}
N 3720 0 3720 100 {lab=vdd}
C {lab_pin.sym} 3720 160 0 1 {name=l66 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 280 0 0 {name=MIP
L=0.5
W='90*k'
nf='max(1,floor(9*k))'
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3480 280 0 0 {name=l67 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3520 280 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {input pair, 1.3 uA/um for
a low Vdsat; bulk on vdd,
so the body effect holds
vbin down while the tail
node rises} 3550 262 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 3520 250 0 1 {name=l68 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 430 0 0 {name=MPCP
L=0.5
W='180*k'
nf='max(1,floor(18*k))'
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3480 430 0 0 {name=l69 sig_type=std_logic lab=vgc}
N 3520 430 3540 430 {lab=d1p}
N 3540 430 3540 400 {lab=d1p}
N 3540 400 3520 400 {lab=d1p}
T {PMOS cascode at half the
pair density, for a low
Vdsat when hot} 3550 412 0 0 0.15 0.15 {layer=8}
N 3520 310 3520 400 {lab=d1p}
C {lab_pin.sym} 3520 400 0 1 {name=l70 sig_type=std_logic lab=d1p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 580 0 0 {name=MNCP
L=0.5
W='80*k'
nf='max(1,floor(8*k))'
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3480 580 0 0 {name=l71 sig_type=std_logic lab=vgnc}
C {lab_pin.sym} 3520 580 0 1 {name=l72 sig_type=std_logic lab=vss}
T {lvt NMOS cascode at 1.5
uA/um, for a low Vdsat} 3550 562 0 0 0.15 0.15 {layer=8}
N 3520 460 3520 550 {lab=o1p}
C {lab_pin.sym} 3520 550 0 1 {name=l73 sig_type=std_logic lab=o1p}
C {sky130_fd_pr/nfet_01v8.sym} 3500 730 0 0 {name=MNSP
L=1
W='60*k'
nf='max(1,floor(12*k))'
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3480 730 0 0 {name=l74 sig_type=std_logic lab=ibias}
N 3520 730 3540 730 {lab=vss}
N 3540 730 3540 760 {lab=vss}
N 3540 760 3520 760 {lab=vss}
T {first-stage sink, mirror
of MB0} 3550 712 0 0 0.15 0.15 {layer=8}
N 3520 610 3520 700 {lab=ncp}
C {lab_pin.sym} 3520 700 0 1 {name=l75 sig_type=std_logic lab=ncp}
N 3520 760 3520 940 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 280 0 0 {name=MIN
L=0.5
W='90*k'
nf='max(1,floor(9*k))'
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3880 280 0 0 {name=l76 sig_type=std_logic lab=inn}
C {lab_pin.sym} 3920 280 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {input pair, 1.3 uA/um for
a low Vdsat; bulk on vdd,
so the body effect holds
vbin down while the tail
node rises} 3950 262 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 3920 250 0 1 {name=l77 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 430 0 0 {name=MPCN
L=0.5
W='180*k'
nf='max(1,floor(18*k))'
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3880 430 0 0 {name=l78 sig_type=std_logic lab=vgc}
N 3920 430 3940 430 {lab=d1n}
N 3940 430 3940 400 {lab=d1n}
N 3940 400 3920 400 {lab=d1n}
T {PMOS cascode at half the
pair density, for a low
Vdsat when hot} 3950 412 0 0 0.15 0.15 {layer=8}
N 3920 310 3920 400 {lab=d1n}
C {lab_pin.sym} 3920 400 0 1 {name=l79 sig_type=std_logic lab=d1n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 580 0 0 {name=MNCN
L=0.5
W='80*k'
nf='max(1,floor(8*k))'
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3880 580 0 0 {name=l80 sig_type=std_logic lab=vgnc}
C {lab_pin.sym} 3920 580 0 1 {name=l81 sig_type=std_logic lab=vss}
T {lvt NMOS cascode at 1.5
uA/um, for a low Vdsat} 3950 562 0 0 0.15 0.15 {layer=8}
N 3920 460 3920 550 {lab=o1n}
C {lab_pin.sym} 3920 550 0 1 {name=l82 sig_type=std_logic lab=o1n}
C {sky130_fd_pr/nfet_01v8.sym} 3900 730 0 0 {name=MNSN
L=1
W='60*k'
nf='max(1,floor(12*k))'
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3880 730 0 0 {name=l83 sig_type=std_logic lab=ibias}
N 3920 730 3940 730 {lab=vss}
N 3940 730 3940 760 {lab=vss}
N 3940 760 3920 760 {lab=vss}
T {first-stage sink, mirror
of MB0} 3950 712 0 0 0.15 0.15 {layer=8}
N 3920 610 3920 700 {lab=ncn}
C {lab_pin.sym} 3920 700 0 1 {name=l84 sig_type=std_logic lab=ncn}
N 3920 760 3920 940 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 130 0 0 {name=MCM
L=0.5
W='60*k'
nf='max(1,floor(24*k))'
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4180 130 0 0 {name=l85 sig_type=std_logic lab=cmd}
N 4220 130 4240 130 {lab=vdd}
N 4240 130 4240 100 {lab=vdd}
N 4240 100 4220 100 {lab=vdd}
T {CMFB current into the
tail, 1:2} 4250 112 0 0 0.15 0.15 {layer=8}
N 4220 0 4220 100 {lab=vdd}
C {lab_pin.sym} 4220 160 0 1 {name=l86 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 4450 130 0 0 {name=MCD
L=0.5
W='30*k'
nf='max(1,floor(24*k))'
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4430 130 0 0 {name=l87 sig_type=std_logic lab=cmd}
N 4470 130 4490 130 {lab=vdd}
N 4490 130 4490 100 {lab=vdd}
N 4490 100 4470 100 {lab=vdd}
T {CMFB mirror input, short
for a fast mirror pole} 4500 112 0 0 0.15 0.15 {layer=8}
N 4470 0 4470 100 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4450 580 0 0 {name=MCC
L=0.25
W='30*k'
nf='max(1,floor(12*k))'
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4430 580 0 0 {name=l88 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 4470 580 0 1 {name=l89 sig_type=std_logic lab=vss}
T {CMFB device, lvt at 2
uA/um and 2.5 um fingers
like MRCC} 4500 562 0 0 0.15 0.15 {layer=8}
N 4470 160 4470 550 {lab=cmd}
C {lab_pin.sym} 4470 550 0 1 {name=l90 sig_type=std_logic lab=cmd}
C {sky130_fd_pr/res_high_po_0p35.sym} 4470 730 0 0 {name=RCS L=7 model=res_high_po_0p35 spiceprefix=X mult='12*k'}
C {lab_pin.sym} 4450 730 0 0 {name=l91 sig_type=std_logic lab=vss}
T {twelve RCSR units in
parallel at k = 1, about
0.6 kohm, lower the
common-mode loop gain and
its spread over the
corners} 4500 712 0 0 0.15 0.15 {layer=8}
N 4470 610 4470 700 {lab=cms}
C {lab_pin.sym} 4470 700 0 1 {name=l92 sig_type=std_logic lab=cms}
N 4470 760 4470 940 {lab=vss}
L 4 4820 -80 6200 -80 {dash=5}
L 4 6200 -80 6200 1020 {dash=5}
L 4 6200 1020 4820 1020 {dash=5}
L 4 4820 1020 4820 -80 {dash=5}
T {CLASS-AB OUTPUT STAGE AND LEVEL SHIFT} 4830 -72 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 4900 130 0 0 {name=MOPP
L=0.5
W='90*k'
nf='max(1,floor(10*k))'
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4880 130 0 0 {name=l93 sig_type=std_logic lab=pgp}
N 4920 130 4940 130 {lab=vdd}
N 4940 130 4940 100 {lab=vdd}
N 4940 100 4920 100 {lab=vdd}
T {output PMOS, 1 uA/um at
rest, gate through the
level shift} 4950 112 0 0 0.15 0.15 {layer=8}
N 4920 0 4920 100 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 730 0 0 {name=MONP
L=0.5
W='54*k'
nf='max(1,floor(6*k))'
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4880 730 0 0 {name=l94 sig_type=std_logic lab=o1p}
N 4920 730 4940 730 {lab=vss}
N 4940 730 4940 760 {lab=vss}
N 4940 760 4920 760 {lab=vss}
T {output NMOS, 1.7 uA/um at
rest, which lifts o1p for
the NMOS cascode at ss and
85 C} 4950 712 0 0 0.15 0.15 {layer=8}
N 4920 160 4920 700 {lab=outp}
C {lab_pin.sym} 4920 700 0 1 {name=l95 sig_type=std_logic lab=outp}
N 4920 760 4920 940 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5120 430 0 0 {name=CCP model=cap_mim_m3_1 W=10 L=10 MF='ceil(6*k)' spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
T {cascode compensation into
the NMOS cascode source} 5150 412 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 5120 400 0 1 {name=l96 sig_type=std_logic lab=outp}
C {lab_pin.sym} 5120 460 0 1 {name=l97 sig_type=std_logic lab=ncp}
C {sky130_fd_pr/pfet_01v8.sym} 5300 130 0 0 {name=MOPN
L=0.5
W='90*k'
nf='max(1,floor(10*k))'
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5280 130 0 0 {name=l98 sig_type=std_logic lab=pgn}
N 5320 130 5340 130 {lab=vdd}
N 5340 130 5340 100 {lab=vdd}
N 5340 100 5320 100 {lab=vdd}
T {output PMOS, 1 uA/um at
rest, gate through the
level shift} 5350 112 0 0 0.15 0.15 {layer=8}
N 5320 0 5320 100 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 730 0 0 {name=MONN
L=0.5
W='54*k'
nf='max(1,floor(6*k))'
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 5280 730 0 0 {name=l99 sig_type=std_logic lab=o1n}
N 5320 730 5340 730 {lab=vss}
N 5340 730 5340 760 {lab=vss}
N 5340 760 5320 760 {lab=vss}
T {output NMOS, 1.7 uA/um at
rest, which lifts o1n for
the NMOS cascode at ss and
85 C} 5350 712 0 0 0.15 0.15 {layer=8}
N 5320 160 5320 700 {lab=outn}
C {lab_pin.sym} 5320 700 0 1 {name=l100 sig_type=std_logic lab=outn}
N 5320 760 5320 940 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5520 430 0 0 {name=CCN model=cap_mim_m3_1 W=10 L=10 MF='ceil(6*k)' spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
T {cascode compensation into
the NMOS cascode source} 5550 412 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 5520 400 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 5520 460 0 1 {name=l102 sig_type=std_logic lab=ncn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5720 280 0 0 {name=CLP model=cap_mim_m3_1 W=12 L=12 MF='ceil(4*k)' spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
T {level shift, about four
times the PMOS gate,
passes most of the first-
stage swing} 5750 262 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 5720 250 0 1 {name=l103 sig_type=std_logic lab=lsp}
C {lab_pin.sym} 5720 310 0 1 {name=l104 sig_type=std_logic lab=pgp}
C {sky130_fd_pr/nfet_01v8.sym} 5700 580 0 0 {name=MSAP
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5680 580 0 0 {name=l105 sig_type=std_logic lab=pa}
C {lab_pin.sym} 5720 580 0 1 {name=l106 sig_type=std_logic lab=vss}
T {joins the level shift in
amplify} 5750 562 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 5720 550 0 1 {name=l107 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 5720 610 0 1 {name=l108 sig_type=std_logic lab=lsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5920 280 0 0 {name=CLN model=cap_mim_m3_1 W=12 L=12 MF='ceil(4*k)' spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
T {level shift, about four
times the PMOS gate,
passes most of the first-
stage swing} 5950 262 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 5920 250 0 1 {name=l109 sig_type=std_logic lab=lsn}
C {lab_pin.sym} 5920 310 0 1 {name=l110 sig_type=std_logic lab=pgn}
C {sky130_fd_pr/nfet_01v8.sym} 5900 580 0 0 {name=MSAN
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5880 580 0 0 {name=l111 sig_type=std_logic lab=pa}
C {lab_pin.sym} 5920 580 0 1 {name=l112 sig_type=std_logic lab=vss}
T {joins the level shift in
amplify} 5950 562 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 5920 550 0 1 {name=l113 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 5920 610 0 1 {name=l114 sig_type=std_logic lab=lsn}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1030 0 0 {name=MSRP
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4880 1030 0 0 {name=l115 sig_type=std_logic lab=ps}
C {lab_pin.sym} 4920 1030 0 1 {name=l116 sig_type=std_logic lab=vss}
T {charges the level shift
from the replica} 4950 1012 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 4920 1000 0 1 {name=l117 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 4920 1060 0 1 {name=l118 sig_type=std_logic lab=lsp}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1030 0 0 {name=MSRN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5080 1030 0 0 {name=l119 sig_type=std_logic lab=ps}
C {lab_pin.sym} 5120 1030 0 1 {name=l120 sig_type=std_logic lab=vss}
T {charges the level shift
from the replica} 5150 1012 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 5120 1000 0 1 {name=l121 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 5120 1060 0 1 {name=l122 sig_type=std_logic lab=lsn}
C {sky130_fd_pr/nfet_01v8.sym} 5300 1030 0 0 {name=MSBP
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5280 1030 0 0 {name=l123 sig_type=std_logic lab=ps}
C {lab_pin.sym} 5320 1030 0 1 {name=l124 sig_type=std_logic lab=vss}
T {PMOS gate to its bias in
reset} 5350 1012 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 5320 1000 0 1 {name=l125 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 5320 1060 0 1 {name=l126 sig_type=std_logic lab=pgp}
C {sky130_fd_pr/nfet_01v8.sym} 5500 1030 0 0 {name=MSBN
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5480 1030 0 0 {name=l127 sig_type=std_logic lab=ps}
C {lab_pin.sym} 5520 1030 0 1 {name=l128 sig_type=std_logic lab=vss}
T {PMOS gate to its bias in
reset} 5550 1012 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 5520 1000 0 1 {name=l129 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 5520 1060 0 1 {name=l130 sig_type=std_logic lab=pgn}
C {sky130_fd_pr/nfet_01v8.sym} 5700 1030 0 0 {name=MEQ
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5680 1030 0 0 {name=l131 sig_type=std_logic lab=ps}
C {lab_pin.sym} 5720 1030 0 1 {name=l132 sig_type=std_logic lab=vss}
T {equalizes the first-stage
outputs in reset} 5750 1012 0 0 0.15 0.15 {layer=8}
C {lab_pin.sym} 5720 1000 0 1 {name=l133 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 5720 1060 0 1 {name=l134 sig_type=std_logic lab=o1n}
T {RESET SWITCHES} 4900 990 0 0 0.3 0.3 {layer=4}
