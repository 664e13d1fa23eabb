v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 200 0 0 {name=p6 lab=q}
C {opin.sym} -400 240 0 0 {name=p7 lab=qb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l0_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=vss}
T {wide, so the tail drops little} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MIP W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 540 -30 0 0 {name=l1_D lab=xl}
C {lab_pin.sym} 500 0 0 0 {name=l1_G lab=inp}
C {lab_pin.sym} 540 30 0 0 {name=l1_S lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l1_B lab=vss}
T {2 um2 each, keeps the threshold sigma far inside 20 mV} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MRN W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l2_D lab=xl}
C {lab_pin.sym} 1020 0 0 0 {name=l2_G lab=refn}
C {lab_pin.sym} 1060 30 0 0 {name=l2_S lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l2_B lab=vss}
T {threshold pair, same size as the signal pair} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MIN W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l3_D lab=xr}
C {lab_pin.sym} 1540 0 0 0 {name=l3_G lab=inn}
C {lab_pin.sym} 1580 30 0 0 {name=l3_S lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l3_B lab=vss}
T {as MIP} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MRP W=4 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l4_D lab=xr}
C {lab_pin.sym} 2060 0 0 0 {name=l4_G lab=refp}
C {lab_pin.sym} 2100 30 0 0 {name=l4_S lab=tail}
C {lab_pin.sym} 2100 0 0 0 {name=l4_B lab=vss}
T {as MIP} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MNL W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l5_D lab=outl}
C {lab_pin.sym} 2580 0 0 0 {name=l5_G lab=outr}
C {lab_pin.sym} 2620 30 0 0 {name=l5_S lab=xl}
C {lab_pin.sym} 2620 0 0 0 {name=l5_B lab=vss}
T {small, so the regeneration is fast} 2660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNR W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 330 0 0 {name=l6_D lab=outr}
C {lab_pin.sym} -20 360 0 0 {name=l6_G lab=outl}
C {lab_pin.sym} 20 390 0 0 {name=l6_S lab=xr}
C {lab_pin.sym} 20 360 0 0 {name=l6_B lab=vss}
T {as MNL} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 360 0 0 {name=MPL W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 540 390 0 0 {name=l7_D lab=outl}
C {lab_pin.sym} 500 360 0 0 {name=l7_G lab=outr}
C {lab_pin.sym} 540 330 0 0 {name=l7_S lab=vdd}
C {lab_pin.sym} 540 360 0 0 {name=l7_B lab=vdd}
T {as MNL} 580 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=MPR W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 390 0 0 {name=l8_D lab=outr}
C {lab_pin.sym} 1020 360 0 0 {name=l8_G lab=outl}
C {lab_pin.sym} 1060 330 0 0 {name=l8_S lab=vdd}
C {lab_pin.sym} 1060 360 0 0 {name=l8_B lab=vdd}
T {as MNL} 1100 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 360 0 0 {name=MSL W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 390 0 0 {name=l9_D lab=outl}
C {lab_pin.sym} 1540 360 0 0 {name=l9_G lab=clk}
C {lab_pin.sym} 1580 330 0 0 {name=l9_S lab=vdd}
C {lab_pin.sym} 1580 360 0 0 {name=l9_B lab=vdd}
T {resets within a few ns of the 45 ns reset} 1620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 360 0 0 {name=MSR W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 390 0 0 {name=l10_D lab=outr}
C {lab_pin.sym} 2060 360 0 0 {name=l10_G lab=clk}
C {lab_pin.sym} 2100 330 0 0 {name=l10_S lab=vdd}
C {lab_pin.sym} 2100 360 0 0 {name=l10_B lab=vdd}
T {as MSL} 2140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 360 0 0 {name=MSXL W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 390 0 0 {name=l11_D lab=xl}
C {lab_pin.sym} 2580 360 0 0 {name=l11_G lab=clk}
C {lab_pin.sym} 2620 330 0 0 {name=l11_S lab=vdd}
C {lab_pin.sym} 2620 360 0 0 {name=l11_B lab=vdd}
T {also resets the internal nodes, so no charge is left from the last decision} 2660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MSXR W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 750 0 0 {name=l12_D lab=xr}
C {lab_pin.sym} -20 720 0 0 {name=l12_G lab=clk}
C {lab_pin.sym} 20 690 0 0 {name=l12_S lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l12_B lab=vdd}
T {as MSXL} 60 760 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 720 0 0 {name=xsetl VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 720 0 0 {name=l13_A lab=outl}
C {lab_pin.sym} 560 720 0 0 {name=l13_Y lab=setl}
T {buffers give the latch nodes the same load whatever the last decision was} 580 760 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 720 0 0 {name=xsetr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 720 0 0 {name=l14_A lab=outr}
C {lab_pin.sym} 1080 720 0 0 {name=l14_Y lab=setr}
T {as xsetl} 1100 760 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1560 720 0 0 {name=xqb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1500 700 0 0 {name=l15_A lab=setl}
C {lab_pin.sym} 1500 740 0 0 {name=l15_B lab=q}
C {lab_pin.sym} 1620 720 0 0 {name=l15_Y lab=qb}
T {SR latch holds the decision through reset, drives the stage logic} 1620 760 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2080 720 0 0 {name=xq VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2020 700 0 0 {name=l16_A lab=setr}
C {lab_pin.sym} 2020 740 0 0 {name=l16_B lab=qb}
C {lab_pin.sym} 2140 720 0 0 {name=l16_Y lab=q}
T {as xqb} 2140 760 0 0 0.2 0.2 {}
