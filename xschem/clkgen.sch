v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=p1}
C {opin.sym} -400 80 0 0 {name=p3 lab=p1b}
C {opin.sym} -400 120 0 0 {name=p4 lab=p1e}
C {opin.sym} -400 160 0 0 {name=p5 lab=p1eb}
C {opin.sym} -400 200 0 0 {name=p6 lab=p1x}
C {opin.sym} -400 240 0 0 {name=p7 lab=p2}
C {opin.sym} -400 280 0 0 {name=p8 lab=p2b}
C {opin.sym} -400 320 0 0 {name=p9 lab=p2e}
C {opin.sym} -400 360 0 0 {name=p10 lab=p2eb}
C {opin.sym} -400 400 0 0 {name=p11 lab=p2x}
C {opin.sym} -400 440 0 0 {name=p12 lab=clk_dig}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {sky130_stdcells/inv_2.sym} 0 0 0 0 {name=xin0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l0_A lab=clk}
C {lab_pin.sym} 40 0 0 0 {name=l0_Y lab=clkn}
T {light load on the 50 ohm clock pin} 60 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 0 0 0 {name=xin1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 0 0 0 {name=l1_A lab=clkn}
C {lab_pin.sym} 560 0 0 0 {name=l1_Y lab=a}
T {drives one NAND input and xin2} 580 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 0 0 0 {name=xin2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 0 0 0 {name=l2_A lab=a}
C {lab_pin.sym} 1080 0 0 0 {name=l2_Y lab=ab}
T {fed from a, not the pin, so both phases wait on the slow loaded clkn edge and keep equal length} 1100 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1560 0 0 0 {name=xpump0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1520 0 0 0 {name=l3_A lab=clkn}
C {lab_pin.sym} 1600 0 0 0 {name=l3_Y lab=u1}
T {pump drivers kept off a and ab, so the logic edges stay sharp} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MNpump1 W=2.6 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l4_D lab=u1n}
C {lab_pin.sym} 2060 0 0 0 {name=l4_G lab=u1}
C {lab_pin.sym} 2100 30 0 0 {name=l4_S lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l4_B lab=vss}
T {about 100 fF of driver gates, 4 fingers of 0.65 um like the kit's inv_4} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 0 0 0 {name=MPpump1 W=4 L=0.15 nf=4 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 2620 30 0 0 {name=l5_D lab=u1n}
C {lab_pin.sym} 2580 0 0 0 {name=l5_G lab=u1}
C {lab_pin.sym} 2620 -30 0 0 {name=l5_S lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l5_B lab=vdd}
T {4 fingers of 1 um, hvt like the kit's inv_4} 2660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNpump2 W=2.6 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 330 0 0 {name=l6_D lab=u2n}
C {lab_pin.sym} -20 360 0 0 {name=l6_G lab=clkn}
C {lab_pin.sym} 20 390 0 0 {name=l6_S lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l6_B lab=vss}
T {as MNpump1, 4 fingers of 0.65 um like the kit's inv_4} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 360 0 0 {name=MPpump2 W=4 L=0.15 nf=4 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 540 390 0 0 {name=l7_D lab=u2n}
C {lab_pin.sym} 500 360 0 0 {name=l7_G lab=clkn}
C {lab_pin.sym} 540 330 0 0 {name=l7_S lab=vdd}
C {lab_pin.sym} 540 360 0 0 {name=l7_B lab=vdd}
T {4 fingers of 1 um, hvt like the kit's inv_4} 580 400 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1040 360 0 0 {name=xnand1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 320 0 0 {name=l8_A lab=a}
C {lab_pin.sym} 980 360 0 0 {name=l8_B lab=q2}
C {lab_pin.sym} 980 400 0 0 {name=l8_C lab=q2x}
C {lab_pin.sym} 1100 360 0 0 {name=l8_Y lab=e1b}
T {phase 1 starts only once p2 and p2x are low} 1100 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 360 0 0 {name=MNe1 W=2.6 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 330 0 0 {name=l9_D lab=e1}
C {lab_pin.sym} 1540 360 0 0 {name=l9_G lab=e1b}
C {lab_pin.sym} 1580 390 0 0 {name=l9_S lab=vss}
C {lab_pin.sym} 1580 360 0 0 {name=l9_B lab=vss}
T {the e1n driver, the RC and a gate, 4 fingers of 0.65 um like the kit's inv_4} 1620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 360 0 0 {name=MPe1 W=4 L=0.15 nf=4 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 2100 390 0 0 {name=l10_D lab=e1}
C {lab_pin.sym} 2060 360 0 0 {name=l10_G lab=e1b}
C {lab_pin.sym} 2100 330 0 0 {name=l10_S lab=vdd}
C {lab_pin.sym} 2100 360 0 0 {name=l10_B lab=vdd}
T {4 fingers of 1 um, hvt like the kit's inv_4} 2140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 360 0 0 {name=MNe1n W=2.6 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 330 0 0 {name=l11_D lab=e1n}
C {lab_pin.sym} 2580 360 0 0 {name=l11_G lab=e1}
C {lab_pin.sym} 2620 390 0 0 {name=l11_S lab=vss}
C {lab_pin.sym} 2620 360 0 0 {name=l11_B lab=vss}
T {fan-out of about 4 into the p1e driver, 4 fingers of 0.65 um like the kit's inv_4} 2660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 720 0 0 {name=MPe1n W=4 L=0.15 nf=4 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 750 0 0 {name=l12_D lab=e1n}
C {lab_pin.sym} -20 720 0 0 {name=l12_G lab=e1}
C {lab_pin.sym} 20 690 0 0 {name=l12_S lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l12_B lab=vdd}
T {4 fingers of 1 um, hvt like the kit's inv_4} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 720 0 0 {name=MNp1e W=10.4 L=0.15 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 540 690 0 0 {name=l13_D lab=p1e}
C {lab_pin.sym} 500 720 0 0 {name=l13_G lab=e1n}
C {lab_pin.sym} 540 750 0 0 {name=l13_S lab=vss}
C {lab_pin.sym} 540 720 0 0 {name=l13_B lab=vss}
T {about 1 pF of early-phase switches, 16 fingers of 0.65 um like the kit's inv_16} 580 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 720 0 0 {name=MPp1e W=16 L=0.15 nf=16 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 1060 750 0 0 {name=l14_D lab=p1e}
C {lab_pin.sym} 1020 720 0 0 {name=l14_G lab=e1n}
C {lab_pin.sym} 1060 690 0 0 {name=l14_S lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l14_B lab=vdd}
T {16 fingers of 1 um, hvt like the kit's inv_16} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 720 0 0 {name=MNp1eb W=10.4 L=0.15 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 690 0 0 {name=l15_D lab=p1eb}
C {lab_pin.sym} 1540 720 0 0 {name=l15_G lab=p1e}
C {lab_pin.sym} 1580 750 0 0 {name=l15_S lab=vss}
C {lab_pin.sym} 1580 720 0 0 {name=l15_B lab=vss}
T {about 1 pF of comparator clocks and switches, 16 fingers of 0.65 um like the kit's inv_16.
Driven from p1e, so the comparators latch only once the next stage's summing-node switch is open} 1620 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 720 0 0 {name=MPp1eb W=16 L=0.15 nf=16 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 2100 750 0 0 {name=l16_D lab=p1eb}
C {lab_pin.sym} 2060 720 0 0 {name=l16_G lab=p1e}
C {lab_pin.sym} 2100 690 0 0 {name=l16_S lab=vdd}
C {lab_pin.sym} 2100 720 0 0 {name=l16_B lab=vdd}
T {16 fingers of 1 um, hvt like the kit's inv_16} 2140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 720 0 0 {name=RE1 W=0.69 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 690 0 0 {name=l17_P lab=e1}
C {lab_pin.sym} 2600 750 0 0 {name=l17_M lab=r1}
C {lab_pin.sym} 2580 720 0 0 {name=l17_B lab=vss}
T {with CE1 about 0.5 ns, sets how far p1e falls ahead of p1} 2660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1080 0 0 {name=CE1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1050 0 0 {name=l18_c0 lab=r1}
C {lab_pin.sym} 0 1110 0 0 {name=l18_c1 lab=vss}
T {about 75 fF} 60 1120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 1080 0 0 {name=xd1a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 1080 0 0 {name=l19_A lab=r1}
C {lab_pin.sym} 560 1080 0 0 {name=l19_Y lab=d1b}
T {smallest load on the RC node} 580 1120 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 1080 0 0 {name=xd1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 1080 0 0 {name=l20_A lab=d1b}
C {lab_pin.sym} 1080 1080 0 0 {name=l20_Y lab=d1a}
T {drives one NOR input} 1100 1120 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1560 1080 0 0 {name=xlate1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1500 1060 0 0 {name=l21_A lab=e1}
C {lab_pin.sym} 1500 1100 0 0 {name=l21_B lab=d1a}
C {lab_pin.sym} 1620 1080 0 0 {name=l21_Y lab=s1b}
T {rises with e1, falls after the delay, drives xs1} 1620 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1080 0 0 {name=MNs1 W=2.6 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1050 0 0 {name=l22_D lab=s1}
C {lab_pin.sym} 2060 1080 0 0 {name=l22_G lab=s1b}
C {lab_pin.sym} 2100 1110 0 0 {name=l22_S lab=vss}
C {lab_pin.sym} 2100 1080 0 0 {name=l22_B lab=vss}
T {drives the s1n and p1b drivers and MLN1a, 4 fingers of 0.65 um like the kit's inv_4} 2140 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 1080 0 0 {name=MPs1 W=4 L=0.15 nf=4 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 2620 1110 0 0 {name=l23_D lab=s1}
C {lab_pin.sym} 2580 1080 0 0 {name=l23_G lab=s1b}
C {lab_pin.sym} 2620 1050 0 0 {name=l23_S lab=vdd}
C {lab_pin.sym} 2620 1080 0 0 {name=l23_B lab=vdd}
T {4 fingers of 1 um, hvt like the kit's inv_4} 2660 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNs1n W=5.2 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1410 0 0 {name=l24_D lab=s1n}
C {lab_pin.sym} -20 1440 0 0 {name=l24_G lab=s1}
C {lab_pin.sym} 20 1470 0 0 {name=l24_S lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l24_B lab=vss}
T {also drives the level shifter and the p1x pull-down, 8 fingers of 0.65 um like the kit's inv_8} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 1440 0 0 {name=MPs1n W=8 L=0.15 nf=8 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 540 1470 0 0 {name=l25_D lab=s1n}
C {lab_pin.sym} 500 1440 0 0 {name=l25_G lab=s1}
C {lab_pin.sym} 540 1410 0 0 {name=l25_S lab=vdd}
C {lab_pin.sym} 540 1440 0 0 {name=l25_B lab=vdd}
T {8 fingers of 1 um, hvt like the kit's inv_8} 580 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1440 0 0 {name=MNp1 W=10.4 L=0.15 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 1410 0 0 {name=l26_D lab=p1}
C {lab_pin.sym} 1020 1440 0 0 {name=l26_G lab=s1n}
C {lab_pin.sym} 1060 1470 0 0 {name=l26_S lab=vss}
C {lab_pin.sym} 1060 1440 0 0 {name=l26_B lab=vss}
T {about 1 pF of phase switches, 16 fingers of 0.65 um like the kit's inv_16} 1100 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 1440 0 0 {name=MPp1 W=16 L=0.15 nf=16 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 1580 1470 0 0 {name=l27_D lab=p1}
C {lab_pin.sym} 1540 1440 0 0 {name=l27_G lab=s1n}
C {lab_pin.sym} 1580 1410 0 0 {name=l27_S lab=vdd}
C {lab_pin.sym} 1580 1440 0 0 {name=l27_B lab=vdd}
T {16 fingers of 1 um, hvt like the kit's inv_16} 1620 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1440 0 0 {name=MNp1b W=10.4 L=0.15 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1410 0 0 {name=l28_D lab=p1b}
C {lab_pin.sym} 2060 1440 0 0 {name=l28_G lab=s1}
C {lab_pin.sym} 2100 1470 0 0 {name=l28_S lab=vss}
C {lab_pin.sym} 2100 1440 0 0 {name=l28_B lab=vss}
T {as the p1 driver, 16 fingers of 0.65 um like the kit's inv_16} 2140 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 1440 0 0 {name=MPp1b W=16 L=0.15 nf=16 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 2620 1470 0 0 {name=l29_D lab=p1b}
C {lab_pin.sym} 2580 1440 0 0 {name=l29_G lab=s1}
C {lab_pin.sym} 2620 1410 0 0 {name=l29_S lab=vdd}
C {lab_pin.sym} 2620 1440 0 0 {name=l29_B lab=vdd}
T {16 fingers of 1 um, hvt like the kit's inv_16} 2660 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1800 0 0 {name=xq1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1800 0 0 {name=l30_A lab=p1}
C {lab_pin.sym} 40 1800 0 0 {name=l30_Y lab=q1}
T {senses the loaded p1, not an inner node} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1800 0 0 {name=MLN1a W=8 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 540 1770 0 0 {name=l31_D lab=l1b}
C {lab_pin.sym} 500 1800 0 0 {name=l31_G lab=s1}
C {lab_pin.sym} 540 1830 0 0 {name=l31_S lab=vss}
C {lab_pin.sym} 540 1800 0 0 {name=l31_B lab=vss}
T {level shifter to vddh, fed two stages ahead of p1 so p1x falls with it} 580 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1800 0 0 {name=MLN1b W=8 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 1770 0 0 {name=l32_D lab=l1}
C {lab_pin.sym} 1020 1800 0 0 {name=l32_G lab=s1b}
C {lab_pin.sym} 1060 1830 0 0 {name=l32_S lab=vss}
C {lab_pin.sym} 1060 1800 0 0 {name=l32_B lab=vss}
T {as MLN1a} 1100 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1800 0 0 {name=MLP1a W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 1830 0 0 {name=l33_D lab=l1b}
C {lab_pin.sym} 1540 1800 0 0 {name=l33_G lab=l1}
C {lab_pin.sym} 1580 1770 0 0 {name=l33_S lab=vddh}
C {lab_pin.sym} 1580 1800 0 0 {name=l33_B lab=vddh}
T {weak, so the NMOS wins with 1.71 V on its gate} 1620 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 1800 0 0 {name=MLP1b W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1830 0 0 {name=l34_D lab=l1}
C {lab_pin.sym} 2060 1800 0 0 {name=l34_G lab=l1b}
C {lab_pin.sym} 2100 1770 0 0 {name=l34_S lab=vddh}
C {lab_pin.sym} 2100 1800 0 0 {name=l34_B lab=vddh}
T {as MLP1a} 2140 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1800 0 0 {name=MBP1 W=12 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 1830 0 0 {name=l35_D lab=g1}
C {lab_pin.sym} 2580 1800 0 0 {name=l35_G lab=l1}
C {lab_pin.sym} 2620 1770 0 0 {name=l35_S lab=vddh}
C {lab_pin.sym} 2620 1800 0 0 {name=l35_B lab=vddh}
T {drives about 150 fF of output gates} 2660 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2160 0 0 {name=MBN1 W=6 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2130 0 0 {name=l36_D lab=g1}
C {lab_pin.sym} -20 2160 0 0 {name=l36_G lab=l1}
C {lab_pin.sym} 20 2190 0 0 {name=l36_S lab=vss}
C {lab_pin.sym} 20 2160 0 0 {name=l36_B lab=vss}
T {half of MBP1} 60 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2160 0 0 {name=MXP1 W=60 L=0.5 nf=6 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 540 2190 0 0 {name=l37_D lab=p1x}
C {lab_pin.sym} 500 2160 0 0 {name=l37_G lab=g1}
C {lab_pin.sym} 540 2130 0 0 {name=l37_S lab=vddh}
C {lab_pin.sym} 540 2160 0 0 {name=l37_B lab=vddh}
T {1.5 pF of thick-oxide switch gates in a few hundred ps} 580 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2160 0 0 {name=MXN1 W=30 L=0.5 nf=3 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 2130 0 0 {name=l38_D lab=p1x}
C {lab_pin.sym} 1020 2160 0 0 {name=l38_G lab=g1}
C {lab_pin.sym} 1060 2190 0 0 {name=l38_S lab=vss}
C {lab_pin.sym} 1060 2160 0 0 {name=l38_B lab=vss}
T {half of MXP1 for equal edges} 1100 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 2160 0 0 {name=MQP1 W=8 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 2190 0 0 {name=l39_D lab=q1x}
C {lab_pin.sym} 1540 2160 0 0 {name=l39_G lab=p1x}
C {lab_pin.sym} 1580 2130 0 0 {name=l39_S lab=vdd}
C {lab_pin.sym} 1580 2160 0 0 {name=l39_B lab=vdd}
T {senses p1x low for the non-overlap, strong so it trips early} 1620 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 2160 0 0 {name=MQN1 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2130 0 0 {name=l40_D lab=q1x}
C {lab_pin.sym} 2060 2160 0 0 {name=l40_G lab=p1x}
C {lab_pin.sym} 2100 2190 0 0 {name=l40_S lab=vss}
C {lab_pin.sym} 2100 2160 0 0 {name=l40_B lab=vss}
T {weak, so the trip point sits high} 2140 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2160 0 0 {name=CQ1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 2130 0 0 {name=l41_c0 lab=q1x}
C {lab_pin.sym} 2600 2190 0 0 {name=l41_c1 lab=vss}
T {absorbs the kick from the p1x edge, which would lift this node above vdd} 2660 2200 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 0 2520 0 0 {name=xnand2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2480 0 0 {name=l42_A lab=ab}
C {lab_pin.sym} -60 2520 0 0 {name=l42_B lab=q1}
C {lab_pin.sym} -60 2560 0 0 {name=l42_C lab=q1x}
C {lab_pin.sym} 60 2520 0 0 {name=l42_Y lab=e2b}
T {phase 2 starts only once p1 and p1x are low} 60 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2520 0 0 {name=MNe2 W=2.6 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 540 2490 0 0 {name=l43_D lab=e2}
C {lab_pin.sym} 500 2520 0 0 {name=l43_G lab=e2b}
C {lab_pin.sym} 540 2550 0 0 {name=l43_S lab=vss}
C {lab_pin.sym} 540 2520 0 0 {name=l43_B lab=vss}
T {the e2n driver, the RC and a gate, 4 fingers of 0.65 um like the kit's inv_4} 580 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 2520 0 0 {name=MPe2 W=4 L=0.15 nf=4 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 1060 2550 0 0 {name=l44_D lab=e2}
C {lab_pin.sym} 1020 2520 0 0 {name=l44_G lab=e2b}
C {lab_pin.sym} 1060 2490 0 0 {name=l44_S lab=vdd}
C {lab_pin.sym} 1060 2520 0 0 {name=l44_B lab=vdd}
T {4 fingers of 1 um, hvt like the kit's inv_4} 1100 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2520 0 0 {name=MNe2n W=2.6 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 2490 0 0 {name=l45_D lab=e2n}
C {lab_pin.sym} 1540 2520 0 0 {name=l45_G lab=e2}
C {lab_pin.sym} 1580 2550 0 0 {name=l45_S lab=vss}
C {lab_pin.sym} 1580 2520 0 0 {name=l45_B lab=vss}
T {fan-out of about 4 into the p2e driver, 4 fingers of 0.65 um like the kit's inv_4} 1620 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 2520 0 0 {name=MPe2n W=4 L=0.15 nf=4 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2550 0 0 {name=l46_D lab=e2n}
C {lab_pin.sym} 2060 2520 0 0 {name=l46_G lab=e2}
C {lab_pin.sym} 2100 2490 0 0 {name=l46_S lab=vdd}
C {lab_pin.sym} 2100 2520 0 0 {name=l46_B lab=vdd}
T {4 fingers of 1 um, hvt like the kit's inv_4} 2140 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2520 0 0 {name=MNp2e W=10.4 L=0.15 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 2490 0 0 {name=l47_D lab=p2e}
C {lab_pin.sym} 2580 2520 0 0 {name=l47_G lab=e2n}
C {lab_pin.sym} 2620 2550 0 0 {name=l47_S lab=vss}
C {lab_pin.sym} 2620 2520 0 0 {name=l47_B lab=vss}
T {about 1 pF of early-phase switches, 16 fingers of 0.65 um like the kit's inv_16} 2660 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2880 0 0 {name=MPp2e W=16 L=0.15 nf=16 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 2910 0 0 {name=l48_D lab=p2e}
C {lab_pin.sym} -20 2880 0 0 {name=l48_G lab=e2n}
C {lab_pin.sym} 20 2850 0 0 {name=l48_S lab=vdd}
C {lab_pin.sym} 20 2880 0 0 {name=l48_B lab=vdd}
T {16 fingers of 1 um, hvt like the kit's inv_16} 60 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2880 0 0 {name=MNp2eb W=10.4 L=0.15 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 540 2850 0 0 {name=l49_D lab=p2eb}
C {lab_pin.sym} 500 2880 0 0 {name=l49_G lab=p2e}
C {lab_pin.sym} 540 2910 0 0 {name=l49_S lab=vss}
C {lab_pin.sym} 540 2880 0 0 {name=l49_B lab=vss}
T {about 1 pF of comparator clocks and switches, 16 fingers of 0.65 um like the kit's inv_16.
Driven from p2e, so the comparators latch only once the next stage's summing-node switch is open} 580 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 2880 0 0 {name=MPp2eb W=16 L=0.15 nf=16 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 1060 2910 0 0 {name=l50_D lab=p2eb}
C {lab_pin.sym} 1020 2880 0 0 {name=l50_G lab=p2e}
C {lab_pin.sym} 1060 2850 0 0 {name=l50_S lab=vdd}
C {lab_pin.sym} 1060 2880 0 0 {name=l50_B lab=vdd}
T {16 fingers of 1 um, hvt like the kit's inv_16} 1100 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 2880 0 0 {name=RE2 W=0.69 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 2850 0 0 {name=l51_P lab=e2}
C {lab_pin.sym} 1560 2910 0 0 {name=l51_M lab=r2}
C {lab_pin.sym} 1540 2880 0 0 {name=l51_B lab=vss}
T {with CE2 about 0.5 ns, sets how far p2e falls ahead of p2} 1620 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 2880 0 0 {name=CE2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 2850 0 0 {name=l52_c0 lab=r2}
C {lab_pin.sym} 2080 2910 0 0 {name=l52_c1 lab=vss}
T {about 75 fF} 2140 2920 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2600 2880 0 0 {name=xd2a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2560 2880 0 0 {name=l53_A lab=r2}
C {lab_pin.sym} 2640 2880 0 0 {name=l53_Y lab=d2b}
T {smallest load on the RC node} 2660 2920 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 3240 0 0 {name=xd2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 3240 0 0 {name=l54_A lab=d2b}
C {lab_pin.sym} 40 3240 0 0 {name=l54_Y lab=d2a}
T {drives one NOR input} 60 3280 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 520 3240 0 0 {name=xlate2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 3220 0 0 {name=l55_A lab=e2}
C {lab_pin.sym} 460 3260 0 0 {name=l55_B lab=d2a}
C {lab_pin.sym} 580 3240 0 0 {name=l55_Y lab=s2b}
T {rises with e2, falls after the delay, drives xs2} 580 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3240 0 0 {name=MNs2 W=2.6 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 3210 0 0 {name=l56_D lab=s2}
C {lab_pin.sym} 1020 3240 0 0 {name=l56_G lab=s2b}
C {lab_pin.sym} 1060 3270 0 0 {name=l56_S lab=vss}
C {lab_pin.sym} 1060 3240 0 0 {name=l56_B lab=vss}
T {drives the s2n and p2b drivers and MLN2a, 4 fingers of 0.65 um like the kit's inv_4} 1100 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 3240 0 0 {name=MPs2 W=4 L=0.15 nf=4 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 1580 3270 0 0 {name=l57_D lab=s2}
C {lab_pin.sym} 1540 3240 0 0 {name=l57_G lab=s2b}
C {lab_pin.sym} 1580 3210 0 0 {name=l57_S lab=vdd}
C {lab_pin.sym} 1580 3240 0 0 {name=l57_B lab=vdd}
T {4 fingers of 1 um, hvt like the kit's inv_4} 1620 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3240 0 0 {name=MNs2n W=5.2 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3210 0 0 {name=l58_D lab=s2n}
C {lab_pin.sym} 2060 3240 0 0 {name=l58_G lab=s2}
C {lab_pin.sym} 2100 3270 0 0 {name=l58_S lab=vss}
C {lab_pin.sym} 2100 3240 0 0 {name=l58_B lab=vss}
T {also drives the level shifter and the p2x pull-down, 8 fingers of 0.65 um like the kit's inv_8} 2140 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 3240 0 0 {name=MPs2n W=8 L=0.15 nf=8 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 2620 3270 0 0 {name=l59_D lab=s2n}
C {lab_pin.sym} 2580 3240 0 0 {name=l59_G lab=s2}
C {lab_pin.sym} 2620 3210 0 0 {name=l59_S lab=vdd}
C {lab_pin.sym} 2620 3240 0 0 {name=l59_B lab=vdd}
T {8 fingers of 1 um, hvt like the kit's inv_8} 2660 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MNp2 W=10.4 L=0.15 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 3570 0 0 {name=l60_D lab=p2}
C {lab_pin.sym} -20 3600 0 0 {name=l60_G lab=s2n}
C {lab_pin.sym} 20 3630 0 0 {name=l60_S lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l60_B lab=vss}
T {about 1 pF of phase switches, 16 fingers of 0.65 um like the kit's inv_16} 60 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 3600 0 0 {name=MPp2 W=16 L=0.15 nf=16 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 540 3630 0 0 {name=l61_D lab=p2}
C {lab_pin.sym} 500 3600 0 0 {name=l61_G lab=s2n}
C {lab_pin.sym} 540 3570 0 0 {name=l61_S lab=vdd}
C {lab_pin.sym} 540 3600 0 0 {name=l61_B lab=vdd}
T {16 fingers of 1 um, hvt like the kit's inv_16} 580 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3600 0 0 {name=MNp2b W=10.4 L=0.15 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 3570 0 0 {name=l62_D lab=p2b}
C {lab_pin.sym} 1020 3600 0 0 {name=l62_G lab=s2}
C {lab_pin.sym} 1060 3630 0 0 {name=l62_S lab=vss}
C {lab_pin.sym} 1060 3600 0 0 {name=l62_B lab=vss}
T {as the p2 driver, 16 fingers of 0.65 um like the kit's inv_16} 1100 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 3600 0 0 {name=MPp2b W=16 L=0.15 nf=16 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 1580 3630 0 0 {name=l63_D lab=p2b}
C {lab_pin.sym} 1540 3600 0 0 {name=l63_G lab=s2}
C {lab_pin.sym} 1580 3570 0 0 {name=l63_S lab=vdd}
C {lab_pin.sym} 1580 3600 0 0 {name=l63_B lab=vdd}
T {16 fingers of 1 um, hvt like the kit's inv_16} 1620 3640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2080 3600 0 0 {name=xq2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2040 3600 0 0 {name=l64_A lab=p2}
C {lab_pin.sym} 2120 3600 0 0 {name=l64_Y lab=q2}
T {senses the loaded p2, not an inner node} 2140 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 3600 0 0 {name=MLN2a W=8 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 3570 0 0 {name=l65_D lab=l2b}
C {lab_pin.sym} 2580 3600 0 0 {name=l65_G lab=s2}
C {lab_pin.sym} 2620 3630 0 0 {name=l65_S lab=vss}
C {lab_pin.sym} 2620 3600 0 0 {name=l65_B lab=vss}
T {level shifter to vddh, fed two stages ahead of p2 so p2x falls with it} 2660 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3960 0 0 {name=MLN2b W=8 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 3930 0 0 {name=l66_D lab=l2}
C {lab_pin.sym} -20 3960 0 0 {name=l66_G lab=s2b}
C {lab_pin.sym} 20 3990 0 0 {name=l66_S lab=vss}
C {lab_pin.sym} 20 3960 0 0 {name=l66_B lab=vss}
T {as MLN2a} 60 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3960 0 0 {name=MLP2a W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 540 3990 0 0 {name=l67_D lab=l2b}
C {lab_pin.sym} 500 3960 0 0 {name=l67_G lab=l2}
C {lab_pin.sym} 540 3930 0 0 {name=l67_S lab=vddh}
C {lab_pin.sym} 540 3960 0 0 {name=l67_B lab=vddh}
T {weak, so the NMOS wins with 1.71 V on its gate} 580 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 3960 0 0 {name=MLP2b W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 3990 0 0 {name=l68_D lab=l2}
C {lab_pin.sym} 1020 3960 0 0 {name=l68_G lab=l2b}
C {lab_pin.sym} 1060 3930 0 0 {name=l68_S lab=vddh}
C {lab_pin.sym} 1060 3960 0 0 {name=l68_B lab=vddh}
T {as MLP2a} 1100 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 3960 0 0 {name=MBP2 W=12 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 3990 0 0 {name=l69_D lab=g2}
C {lab_pin.sym} 1540 3960 0 0 {name=l69_G lab=l2}
C {lab_pin.sym} 1580 3930 0 0 {name=l69_S lab=vddh}
C {lab_pin.sym} 1580 3960 0 0 {name=l69_B lab=vddh}
T {drives about 150 fF of output gates} 1620 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 3960 0 0 {name=MBN2 W=6 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3930 0 0 {name=l70_D lab=g2}
C {lab_pin.sym} 2060 3960 0 0 {name=l70_G lab=l2}
C {lab_pin.sym} 2100 3990 0 0 {name=l70_S lab=vss}
C {lab_pin.sym} 2100 3960 0 0 {name=l70_B lab=vss}
T {half of MBP2} 2140 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 3960 0 0 {name=MXP2 W=60 L=0.5 nf=6 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 3990 0 0 {name=l71_D lab=p2x}
C {lab_pin.sym} 2580 3960 0 0 {name=l71_G lab=g2}
C {lab_pin.sym} 2620 3930 0 0 {name=l71_S lab=vddh}
C {lab_pin.sym} 2620 3960 0 0 {name=l71_B lab=vddh}
T {1.5 pF of thick-oxide switch gates in a few hundred ps} 2660 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4320 0 0 {name=MXN2 W=30 L=0.5 nf=3 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 4290 0 0 {name=l72_D lab=p2x}
C {lab_pin.sym} -20 4320 0 0 {name=l72_G lab=g2}
C {lab_pin.sym} 20 4350 0 0 {name=l72_S lab=vss}
C {lab_pin.sym} 20 4320 0 0 {name=l72_B lab=vss}
T {half of MXP2 for equal edges} 60 4360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 4320 0 0 {name=MQP2 W=8 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 540 4350 0 0 {name=l73_D lab=q2x}
C {lab_pin.sym} 500 4320 0 0 {name=l73_G lab=p2x}
C {lab_pin.sym} 540 4290 0 0 {name=l73_S lab=vdd}
C {lab_pin.sym} 540 4320 0 0 {name=l73_B lab=vdd}
T {senses p2x low for the non-overlap, strong so it trips early} 580 4360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 4320 0 0 {name=MQN2 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 4290 0 0 {name=l74_D lab=q2x}
C {lab_pin.sym} 1020 4320 0 0 {name=l74_G lab=p2x}
C {lab_pin.sym} 1060 4350 0 0 {name=l74_S lab=vss}
C {lab_pin.sym} 1060 4320 0 0 {name=l74_B lab=vss}
T {weak, so the trip point sits high} 1100 4360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 4320 0 0 {name=CQ2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 4290 0 0 {name=l75_c0 lab=q2x}
C {lab_pin.sym} 1560 4350 0 0 {name=l75_c1 lab=vss}
T {absorbs the kick from the p2x edge, which would lift this node above vdd} 1620 4360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 4320 0 0 {name=MDP1 W=40 L=0.15 nf=8 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 4350 0 0 {name=l76_D lab=pa}
C {lab_pin.sym} 2060 4320 0 0 {name=l76_G lab=u1n}
C {lab_pin.sym} 2100 4290 0 0 {name=l76_S lab=vdd}
C {lab_pin.sym} 2100 4320 0 0 {name=l76_B lab=vdd}
T {swings 40 pF of pump capacitor in a few ns} 2140 4360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 4320 0 0 {name=MDN1 W=20 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 4290 0 0 {name=l77_D lab=pa}
C {lab_pin.sym} 2580 4320 0 0 {name=l77_G lab=u1n}
C {lab_pin.sym} 2620 4350 0 0 {name=l77_S lab=vss}
C {lab_pin.sym} 2620 4320 0 0 {name=l77_B lab=vss}
T {half of MDP1} 2660 4360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4680 0 0 {name=MDP2 W=40 L=0.15 nf=8 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 4710 0 0 {name=l78_D lab=pb}
C {lab_pin.sym} -20 4680 0 0 {name=l78_G lab=u2n}
C {lab_pin.sym} 20 4650 0 0 {name=l78_S lab=vdd}
C {lab_pin.sym} 20 4680 0 0 {name=l78_B lab=vdd}
T {as MDP1} 60 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4680 0 0 {name=MDN2 W=20 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 540 4650 0 0 {name=l79_D lab=pb}
C {lab_pin.sym} 500 4680 0 0 {name=l79_G lab=u2n}
C {lab_pin.sym} 540 4710 0 0 {name=l79_S lab=vss}
C {lab_pin.sym} 540 4680 0 0 {name=l79_B lab=vss}
T {as MDN1} 580 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4680 0 0 {name=MCA W=20 L=10 nf=1 model=pfet_01v8 spiceprefix=X mult=24}
C {lab_pin.sym} 1060 4710 0 0 {name=l80_D lab=pa}
C {lab_pin.sym} 1020 4680 0 0 {name=l80_G lab=ta}
C {lab_pin.sym} 1060 4650 0 0 {name=l80_S lab=pa}
C {lab_pin.sym} 1060 4680 0 0 {name=l80_B lab=pa}
T {pump capacitor, about 40 pF, never more than vdd across} 1100 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 4680 0 0 {name=MCB W=20 L=10 nf=1 model=pfet_01v8 spiceprefix=X mult=24}
C {lab_pin.sym} 1580 4710 0 0 {name=l81_D lab=pb}
C {lab_pin.sym} 1540 4680 0 0 {name=l81_G lab=tb}
C {lab_pin.sym} 1580 4650 0 0 {name=l81_S lab=pb}
C {lab_pin.sym} 1580 4680 0 0 {name=l81_B lab=pb}
T {as MCA} 1620 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 4680 0 0 {name=MPNA W=10 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 4650 0 0 {name=l82_D lab=vdd}
C {lab_pin.sym} 2060 4680 0 0 {name=l82_G lab=tb}
C {lab_pin.sym} 2100 4710 0 0 {name=l82_S lab=ta}
C {lab_pin.sym} 2100 4680 0 0 {name=l82_B lab=vss}
T {recharges ta to vdd within half a period} 2140 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 4680 0 0 {name=MPNB W=10 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 4650 0 0 {name=l83_D lab=vdd}
C {lab_pin.sym} 2580 4680 0 0 {name=l83_G lab=ta}
C {lab_pin.sym} 2620 4710 0 0 {name=l83_S lab=tb}
C {lab_pin.sym} 2620 4680 0 0 {name=l83_B lab=vss}
T {as MPNA} 2660 4720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 5040 0 0 {name=MPPA W=20 L=0.5 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 20 5070 0 0 {name=l84_D lab=vddh}
C {lab_pin.sym} -20 5040 0 0 {name=l84_G lab=tb}
C {lab_pin.sym} 20 5010 0 0 {name=l84_S lab=ta}
C {lab_pin.sym} 20 5040 0 0 {name=l84_B lab=vddh}
T {passes about 5 pC a half period with little drop} 60 5080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 5040 0 0 {name=MPPB W=20 L=0.5 nf=2 model=pfet_g5v0d10v5 spiceprefix=X mult=1}
C {lab_pin.sym} 540 5070 0 0 {name=l85_D lab=vddh}
C {lab_pin.sym} 500 5040 0 0 {name=l85_G lab=ta}
C {lab_pin.sym} 540 5010 0 0 {name=l85_S lab=tb}
C {lab_pin.sym} 540 5040 0 0 {name=l85_B lab=vddh}
T {as MPPA} 580 5080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 5040 0 0 {name=MCH W=20 L=10 nf=1 model=pfet_01v8 spiceprefix=X mult=24}
C {lab_pin.sym} 1060 5070 0 0 {name=l86_D lab=vdd}
C {lab_pin.sym} 1020 5040 0 0 {name=l86_G lab=vddh}
C {lab_pin.sym} 1060 5010 0 0 {name=l86_S lab=vdd}
C {lab_pin.sym} 1060 5040 0 0 {name=l86_B lab=vdd}
T {40 pF reservoir, tied to vdd so the oxide sees only vddh - vdd} 1100 5080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 5040 0 0 {name=RD W=0.35 L=175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 5010 0 0 {name=l87_P lab=s2}
C {lab_pin.sym} 1560 5070 0 0 {name=l87_M lab=rc}
C {lab_pin.sym} 1540 5040 0 0 {name=l87_B lab=vss}
T {with CD about 35 ns, so clk_dig rises near the middle of p2} 1620 5080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 5040 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 5010 0 0 {name=l88_c0 lab=rc}
C {lab_pin.sym} 2080 5070 0 0 {name=l88_c1 lab=vss}
T {about 200 fF} 2140 5080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 5040 0 0 {name=MRD W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 5010 0 0 {name=l89_D lab=rc}
C {lab_pin.sym} 2580 5040 0 0 {name=l89_G lab=s2n}
C {lab_pin.sym} 2620 5070 0 0 {name=l89_S lab=vss}
C {lab_pin.sym} 2620 5040 0 0 {name=l89_B lab=vss}
T {empties CD during p1} 2660 5080 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 5400 0 0 {name=xrc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 5400 0 0 {name=l90_A lab=rc}
C {lab_pin.sym} 40 5400 0 0 {name=l90_Y lab=rcb}
T {smallest load on the RC node} 60 5440 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 5400 0 0 {name=xrcn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 5400 0 0 {name=l91_A lab=rcb}
C {lab_pin.sym} 560 5400 0 0 {name=l91_Y lab=rcd}
T {sharpens the slow edge} 580 5440 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1040 5400 0 0 {name=xdig VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 5380 0 0 {name=l92_A lab=rcd}
C {lab_pin.sym} 980 5420 0 0 {name=l92_B lab=s2}
C {lab_pin.sym} 1100 5400 0 0 {name=l92_Y lab=digb}
T {ends clk_dig with p2} 1100 5440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 5400 0 0 {name=MNclkdig W=2.6 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 5370 0 0 {name=l93_D lab=clk_dig}
C {lab_pin.sym} 1540 5400 0 0 {name=l93_G lab=digb}
C {lab_pin.sym} 1580 5430 0 0 {name=l93_S lab=vss}
C {lab_pin.sym} 1580 5400 0 0 {name=l93_B lab=vss}
T {about 100 fF of flip-flop clocks, 4 fingers of 0.65 um like the kit's inv_4} 1620 5440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2080 5400 0 0 {name=MPclkdig W=4 L=0.15 nf=4 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {lab_pin.sym} 2100 5430 0 0 {name=l94_D lab=clk_dig}
C {lab_pin.sym} 2060 5400 0 0 {name=l94_G lab=digb}
C {lab_pin.sym} 2100 5370 0 0 {name=l94_S lab=vdd}
C {lab_pin.sym} 2100 5400 0 0 {name=l94_B lab=vdd}
T {4 fingers of 1 um, hvt like the kit's inv_4} 2140 5440 0 0 0.2 0.2 {}
