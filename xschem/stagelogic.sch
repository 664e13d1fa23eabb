v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=hi}
C {ipin.sym} -400 40 0 0 {name=p2 lab=lo}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pa}
C {opin.sym} -400 120 0 0 {name=p4 lab=dap}
C {opin.sym} -400 160 0 0 {name=p5 lab=dapb}
C {opin.sym} -400 200 0 0 {name=p6 lab=dan}
C {opin.sym} -400 240 0 0 {name=p7 lab=danb}
C {opin.sym} -400 280 0 0 {name=p8 lab=dbp}
C {opin.sym} -400 320 0 0 {name=p9 lab=dbpb}
C {opin.sym} -400 360 0 0 {name=p10 lab=dbn}
C {opin.sym} -400 400 0 0 {name=p11 lab=dbnb}
C {opin.sym} -400 440 0 0 {name=p12 lab=b1}
C {opin.sym} -400 480 0 0 {name=p13 lab=b0}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xlon VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l0_A lab=lo}
C {lab_pin.sym} 40 0 0 0 {name=l0_Y lab=lon}
T {one NAND input} 60 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 0 0 0 {name=xhin VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 0 0 0 {name=l1_A lab=hi}
C {lab_pin.sym} 560 0 0 0 {name=l1_Y lab=hin}
T {one NAND input} 580 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1040 0 0 0 {name=xdapb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 -20 0 0 {name=l2_A lab=pa}
C {lab_pin.sym} 980 20 0 0 {name=l2_B lab=lo}
C {lab_pin.sym} 1100 0 0 0 {name=l2_Y lab=dapb}
T {20 to 50 fF of DAC switch gates} 1100 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1560 0 0 0 {name=xdap VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1520 0 0 0 {name=l3_A lab=dapb}
C {lab_pin.sym} 1600 0 0 0 {name=l3_Y lab=dap}
T {20 to 50 fF of DAC switch gates} 1620 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 2080 0 0 0 {name=xdanb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2020 -20 0 0 {name=l4_A lab=pa}
C {lab_pin.sym} 2020 20 0 0 {name=l4_B lab=lon}
C {lab_pin.sym} 2140 0 0 0 {name=l4_Y lab=danb}
T {20 to 50 fF of DAC switch gates} 2140 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2600 0 0 0 {name=xdan VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2560 0 0 0 {name=l5_A lab=danb}
C {lab_pin.sym} 2640 0 0 0 {name=l5_Y lab=dan}
T {20 to 50 fF of DAC switch gates} 2660 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 0 360 0 0 {name=xdbpb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 340 0 0 {name=l6_A lab=pa}
C {lab_pin.sym} -60 380 0 0 {name=l6_B lab=hi}
C {lab_pin.sym} 60 360 0 0 {name=l6_Y lab=dbpb}
T {20 to 50 fF of DAC switch gates} 60 400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 520 360 0 0 {name=xdbp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 360 0 0 {name=l7_A lab=dbpb}
C {lab_pin.sym} 560 360 0 0 {name=l7_Y lab=dbp}
T {20 to 50 fF of DAC switch gates} 580 400 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1040 360 0 0 {name=xdbnb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 340 0 0 {name=l8_A lab=pa}
C {lab_pin.sym} 980 380 0 0 {name=l8_B lab=hin}
C {lab_pin.sym} 1100 360 0 0 {name=l8_Y lab=dbnb}
T {20 to 50 fF of DAC switch gates} 1100 400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1560 360 0 0 {name=xdbn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1520 360 0 0 {name=l9_A lab=dbnb}
C {lab_pin.sym} 1600 360 0 0 {name=l9_Y lab=dbn}
T {20 to 50 fF of DAC switch gates} 1620 400 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2080 360 0 0 {name=xb1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2020 340 0 0 {name=l10_A lab=hi}
C {lab_pin.sym} 2020 380 0 0 {name=l10_B lab=lo}
C {lab_pin.sym} 2140 360 0 0 {name=l10_X lab=b1}
T {one flip-flop input} 2140 400 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 2600 360 0 0 {name=xb0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2540 340 0 0 {name=l11_A lab=hi}
C {lab_pin.sym} 2540 380 0 0 {name=l11_B lab=lo}
C {lab_pin.sym} 2660 360 0 0 {name=l11_X lab=b0}
T {one flip-flop input} 2660 400 0 0 0.2 0.2 {}
