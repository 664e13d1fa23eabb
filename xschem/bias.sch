v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ib1}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib2}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib3}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib4}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib5}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib6}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib7}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib8}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 30 0 0 {name=l0_D lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=vp}
C {lab_pin.sym} 20 -30 0 0 {name=l0_S lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=vdd}
T {low-Vt, since a standard PMOS needs 1.1 V of Vgs at ss and -20 C} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP2 W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 540 30 0 0 {name=l1_D lab=vp}
C {lab_pin.sym} 500 0 0 0 {name=l1_G lab=vp}
C {lab_pin.sym} 540 -30 0 0 {name=l1_S lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l1_B lab=vdd}
T {as MP1, long channel for output resistance and matching} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN1 W=4 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l2_D lab=vn}
C {lab_pin.sym} 1020 0 0 0 {name=l2_G lab=vn}
C {lab_pin.sym} 1060 30 0 0 {name=l2_S lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vss}
T {unit device of the beta multiplier} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MN2 W=16 L=2 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l3_D lab=vp}
C {lab_pin.sym} 1540 0 0 0 {name=l3_G lab=vn}
C {lab_pin.sym} 1580 30 0 0 {name=l3_S lab=rs}
C {lab_pin.sym} 1580 0 0 0 {name=l3_B lab=vss}
T {four units, so I = 1 / (2 k R^2)} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=R1 W=1.41 L=37.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l4_P lab=rs}
C {lab_pin.sym} 2080 30 0 0 {name=l4_M lab=vss}
C {lab_pin.sym} 2060 0 0 0 {name=l4_B lab=vss}
T {about 8.7 kohm, sets 10 uA at tt} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MS1 W=0.42 L=20 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 30 0 0 {name=l5_D lab=start}
C {lab_pin.sym} 2580 0 0 0 {name=l5_G lab=vss}
C {lab_pin.sym} 2620 -30 0 0 {name=l5_S lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l5_B lab=vdd}
T {long and narrow, a weak pull-up} 2660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MS2 W=2 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 330 0 0 {name=l6_D lab=start}
C {lab_pin.sym} -20 360 0 0 {name=l6_G lab=vn}
C {lab_pin.sym} 20 390 0 0 {name=l6_S lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l6_B lab=vss}
T {overpowers MS1 once vn is up} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 360 0 0 {name=MS3 W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 540 330 0 0 {name=l7_D lab=vp}
C {lab_pin.sym} 500 360 0 0 {name=l7_G lab=start}
C {lab_pin.sym} 540 390 0 0 {name=l7_S lab=vn}
C {lab_pin.sym} 540 360 0 0 {name=l7_B lab=vss}
T {small kick into both gate lines, off once running} 580 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 360 0 0 {name=MO1 W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1060 390 0 0 {name=l8_D lab=ib1}
C {lab_pin.sym} 1020 360 0 0 {name=l8_G lab=vp}
C {lab_pin.sym} 1060 330 0 0 {name=l8_S lab=vdd}
C {lab_pin.sym} 1060 360 0 0 {name=l8_B lab=vdd}
T {as MP2, 10 uA into the mdac diode} 1100 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 360 0 0 {name=MO2 W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1580 390 0 0 {name=l9_D lab=ib2}
C {lab_pin.sym} 1540 360 0 0 {name=l9_G lab=vp}
C {lab_pin.sym} 1580 330 0 0 {name=l9_S lab=vdd}
C {lab_pin.sym} 1580 360 0 0 {name=l9_B lab=vdd}
T {as MP2, 10 uA into the mdac diode} 1620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 360 0 0 {name=MO3 W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2100 390 0 0 {name=l10_D lab=ib3}
C {lab_pin.sym} 2060 360 0 0 {name=l10_G lab=vp}
C {lab_pin.sym} 2100 330 0 0 {name=l10_S lab=vdd}
C {lab_pin.sym} 2100 360 0 0 {name=l10_B lab=vdd}
T {as MP2, 10 uA into the mdac diode} 2140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 360 0 0 {name=MO4 W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 2620 390 0 0 {name=l11_D lab=ib4}
C {lab_pin.sym} 2580 360 0 0 {name=l11_G lab=vp}
C {lab_pin.sym} 2620 330 0 0 {name=l11_S lab=vdd}
C {lab_pin.sym} 2620 360 0 0 {name=l11_B lab=vdd}
T {as MP2, 10 uA into the mdac diode} 2660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MO5 W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 750 0 0 {name=l12_D lab=ib5}
C {lab_pin.sym} -20 720 0 0 {name=l12_G lab=vp}
C {lab_pin.sym} 20 690 0 0 {name=l12_S lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l12_B lab=vdd}
T {as MP2, 10 uA into the mdac diode} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 720 0 0 {name=MO6 W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 540 750 0 0 {name=l13_D lab=ib6}
C {lab_pin.sym} 500 720 0 0 {name=l13_G lab=vp}
C {lab_pin.sym} 540 690 0 0 {name=l13_S lab=vdd}
C {lab_pin.sym} 540 720 0 0 {name=l13_B lab=vdd}
T {as MP2, 10 uA into the mdac diode} 580 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 720 0 0 {name=MO7 W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1060 750 0 0 {name=l14_D lab=ib7}
C {lab_pin.sym} 1020 720 0 0 {name=l14_G lab=vp}
C {lab_pin.sym} 1060 690 0 0 {name=l14_S lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l14_B lab=vdd}
T {as MP2, 10 uA into the mdac diode} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 720 0 0 {name=MO8 W=8 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1580 750 0 0 {name=l15_D lab=ib8}
C {lab_pin.sym} 1540 720 0 0 {name=l15_G lab=vp}
C {lab_pin.sym} 1580 690 0 0 {name=l15_S lab=vdd}
C {lab_pin.sym} 1580 720 0 0 {name=l15_B lab=vdd}
T {as MP2, 10 uA into the mdac diode} 1620 760 0 0 0.2 0.2 {}
