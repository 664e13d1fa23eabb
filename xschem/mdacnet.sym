v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname k=@k"
template="name=xnet k=0.5"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 -80 440 80 440 {}
L 4 -80 -200 -80 440 {}
L 4 80 -200 80 440 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=inp dir=in}
L 4 -100 -200 -80 -200 {}
T {inp} -75 -206 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=inn dir=in}
L 4 -100 -180 -80 -180 {}
T {inn} -75 -186 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=op dir=inout}
L 4 -100 -160 -80 -160 {}
T {op} -75 -166 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=on dir=inout}
L 4 -100 -140 -80 -140 {}
T {on} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=rp dir=inout}
L 4 -100 -120 -80 -120 {}
T {rp} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=rn dir=inout}
L 4 -100 -100 -80 -100 {}
T {rn} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=xp dir=inout}
L 4 -100 -80 -80 -80 {}
T {xp} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=xn dir=inout}
L 4 -100 -60 -80 -60 {}
T {xn} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vrefp dir=in}
L 4 -100 -40 -80 -40 {}
T {vrefp} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vrefn dir=in}
L 4 -100 -20 -80 -20 {}
T {vrefn} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=in}
L 4 -100 0 -80 0 {}
T {vcm} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ps dir=in}
L 4 -100 20 -80 20 {}
T {ps} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=psb dir=in}
L 4 -100 40 -80 40 {}
T {psb} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pse dir=in}
L 4 -100 60 -80 60 {}
T {pse} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=psx dir=in}
L 4 -100 80 -80 80 {}
T {psx} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=pa dir=in}
L 4 -100 100 -80 100 {}
T {pa} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=pab dir=in}
L 4 -100 120 -80 120 {}
T {pab} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=pax dir=in}
L 4 -100 140 -80 140 {}
T {pax} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=dap dir=in}
L 4 -100 160 -80 160 {}
T {dap} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=dapb dir=in}
L 4 -100 180 -80 180 {}
T {dapb} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=dan dir=in}
L 4 -100 200 -80 200 {}
T {dan} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=danb dir=in}
L 4 -100 220 -80 220 {}
T {danb} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=dbp dir=in}
L 4 -100 240 -80 240 {}
T {dbp} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=dbpb dir=in}
L 4 -100 260 -80 260 {}
T {dbpb} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=dbn dir=in}
L 4 -100 280 -80 280 {}
T {dbn} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=dbnb dir=in}
L 4 -100 300 -80 300 {}
T {dbnb} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=ctrl dir=inout}
L 4 -100 320 -80 320 {}
T {ctrl} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=vbin dir=in}
L 4 -100 340 -80 340 {}
T {vbin} -75 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=vbcm dir=in}
L 4 -100 360 -80 360 {}
T {vbcm} -75 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=vdd dir=inout}
L 4 -100 380 -80 380 {}
T {vdd} -75 374 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=vss dir=inout}
L 4 -100 400 -80 400 {}
T {vss} -75 394 0 0 0.15 0.15 {}
T {@symname k=@k} -60 445 0 0 0.2 0.2 {}
T {@name} -60 -225 0 0 0.2 0.2 {}
