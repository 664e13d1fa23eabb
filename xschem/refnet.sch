v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 120 0 0 {name=p4 lab=vr2}
C {opin.sym} -400 160 0 0 {name=p5 lab=vr3}
C {opin.sym} -400 200 0 0 {name=p6 lab=vr4}
C {opin.sym} -400 240 0 0 {name=p7 lab=vr5}
C {opin.sym} -400 280 0 0 {name=p8 lab=vr6}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RL1 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0_P lab=vr1}
C {lab_pin.sym} 0 30 0 0 {name=l0_M lab=vrefn}
C {lab_pin.sym} -20 0 0 0 {name=l0_B lab=vss}
T {about 10 kohm, 80 kohm in all, so 7.5 uA and 0.2 mV in each 25 ohm pin} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RL2 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l1_P lab=vr2}
C {lab_pin.sym} 520 30 0 0 {name=l1_M lab=vr1}
C {lab_pin.sym} 500 0 0 0 {name=l1_B lab=vss}
T {as RL1} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=RL3 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l2_P lab=vr3}
C {lab_pin.sym} 1040 30 0 0 {name=l2_M lab=vr2}
C {lab_pin.sym} 1020 0 0 0 {name=l2_B lab=vss}
T {as RL1} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=RL4 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l3_P lab=vr4}
C {lab_pin.sym} 1560 30 0 0 {name=l3_M lab=vr3}
C {lab_pin.sym} 1540 0 0 0 {name=l3_B lab=vss}
T {as RL1} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=RL5 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l4_P lab=vr5}
C {lab_pin.sym} 2080 30 0 0 {name=l4_M lab=vr4}
C {lab_pin.sym} 2060 0 0 0 {name=l4_B lab=vss}
T {as RL1} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=RL6 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l5_P lab=vr6}
C {lab_pin.sym} 2600 30 0 0 {name=l5_M lab=vr5}
C {lab_pin.sym} 2580 0 0 0 {name=l5_B lab=vss}
T {as RL1} 2660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=RL7 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 0 {name=l6_P lab=vr7}
C {lab_pin.sym} 0 390 0 0 {name=l6_M lab=vr6}
C {lab_pin.sym} -20 360 0 0 {name=l6_B lab=vss}
T {as RL1} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 360 0 0 {name=RL8 W=1.41 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 330 0 0 {name=l7_P lab=vrefp}
C {lab_pin.sym} 520 390 0 0 {name=l7_M lab=vr7}
C {lab_pin.sym} 500 360 0 0 {name=l7_B lab=vss}
T {as RL1} 580 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 360 0 0 {name=CT2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 330 0 0 {name=l8_c0 lab=vr2}
C {lab_pin.sym} 1040 390 0 0 {name=l8_c1 lab=vss}
T {1.8 pF keeps the kickback of the comparators to a few mV} 1100 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 360 0 0 {name=CT3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 330 0 0 {name=l9_c0 lab=vr3}
C {lab_pin.sym} 1560 390 0 0 {name=l9_c1 lab=vss}
T {as CT2} 1620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 360 0 0 {name=CT4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 330 0 0 {name=l10_c0 lab=vr4}
C {lab_pin.sym} 2080 390 0 0 {name=l10_c1 lab=vss}
T {as CT2} 2140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 360 0 0 {name=CT5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 330 0 0 {name=l11_c0 lab=vr5}
C {lab_pin.sym} 2600 390 0 0 {name=l11_c1 lab=vss}
T {as CT2} 2660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=CT6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l12_c0 lab=vr6}
C {lab_pin.sym} 0 750 0 0 {name=l12_c1 lab=vss}
T {as CT2} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 720 0 0 {name=CVREFP model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l13_c0 lab=vrefp}
C {lab_pin.sym} 520 750 0 0 {name=l13_c1 lab=vss}
T {22 pF, at least 20 pF on each reference pin} 580 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 720 0 0 {name=CVREFN model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l14_c0 lab=vrefn}
C {lab_pin.sym} 1040 750 0 0 {name=l14_c1 lab=vss}
T {22 pF, at least 20 pF on each reference pin} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 720 0 0 {name=CVCM model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 1560 690 0 0 {name=l15_c0 lab=vcm}
C {lab_pin.sym} 1560 750 0 0 {name=l15_c1 lab=vss}
T {22 pF, at least 20 pF on each reference pin} 1620 760 0 0 0.2 0.2 {}
