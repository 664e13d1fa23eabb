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
C {iopin.sym} -200 620 0 0 {name=p27 lab=vdd}
C {iopin.sym} -200 640 0 0 {name=p28 lab=vss}
C {ota.sym} 100 100 0 0 {name=xota k=0.25}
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
C {mdacnet.sym} 700 100 0 0 {name=xnet k=0.25}
C {lab_pin.sym} 600 -100 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 -80 0 0 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 -60 0 0 {name=l17 sig_type=std_logic lab=op}
C {lab_pin.sym} 600 -40 0 0 {name=l18 sig_type=std_logic lab=on}
C {lab_pin.sym} 600 -20 0 0 {name=l19 sig_type=std_logic lab=rp}
C {lab_pin.sym} 600 0 0 0 {name=l20 sig_type=std_logic lab=rn}
C {lab_pin.sym} 600 20 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 40 0 0 {name=l22 sig_type=std_logic lab=xn}
C {lab_pin.sym} 600 60 0 0 {name=l23 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 600 80 0 0 {name=l24 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 600 100 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 120 0 0 {name=l26 sig_type=std_logic lab=ps}
C {lab_pin.sym} 600 140 0 0 {name=l27 sig_type=std_logic lab=psb}
C {lab_pin.sym} 600 160 0 0 {name=l28 sig_type=std_logic lab=pse}
C {lab_pin.sym} 600 180 0 0 {name=l29 sig_type=std_logic lab=psx}
C {lab_pin.sym} 600 200 0 0 {name=l30 sig_type=std_logic lab=pa}
C {lab_pin.sym} 600 220 0 0 {name=l31 sig_type=std_logic lab=pab}
C {lab_pin.sym} 600 240 0 0 {name=l32 sig_type=std_logic lab=pax}
C {lab_pin.sym} 600 260 0 0 {name=l33 sig_type=std_logic lab=dap}
C {lab_pin.sym} 600 280 0 0 {name=l34 sig_type=std_logic lab=dapb}
C {lab_pin.sym} 600 300 0 0 {name=l35 sig_type=std_logic lab=dan}
C {lab_pin.sym} 600 320 0 0 {name=l36 sig_type=std_logic lab=danb}
C {lab_pin.sym} 600 340 0 0 {name=l37 sig_type=std_logic lab=dbp}
C {lab_pin.sym} 600 360 0 0 {name=l38 sig_type=std_logic lab=dbpb}
C {lab_pin.sym} 600 380 0 0 {name=l39 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 600 400 0 0 {name=l40 sig_type=std_logic lab=dbnb}
C {lab_pin.sym} 600 420 0 0 {name=l41 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 600 440 0 0 {name=l42 sig_type=std_logic lab=vbin}
C {lab_pin.sym} 600 460 0 0 {name=l43 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 600 480 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 500 0 0 {name=l45 sig_type=std_logic lab=vss}
T {stages 3 to 8 at quarter scale, amplifier and network both at k = 0.25} -200 700 0 0 0.2 0.2 {}
T {The ota sits here beside mdacnet rather than inside it, so that its nodes (ctrl, pgp, pgn, vbcm, xp, xn, xota.*)
keep the paths that the benches probe and initialize.} -200 740 0 0 0.2 0.2 {}
