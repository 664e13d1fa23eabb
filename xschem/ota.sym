v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname k=@k"
template="name=xota k=1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 -80 100 80 100 {}
L 4 -80 -200 -80 100 {}
L 4 80 -200 80 100 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=inp dir=in}
L 4 -100 -200 -80 -200 {}
T {inp} -75 -206 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=inn dir=in}
L 4 -100 -180 -80 -180 {}
T {inn} -75 -186 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=outp dir=out}
L 4 -100 -160 -80 -160 {}
T {outp} -75 -166 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=outn dir=out}
L 4 -100 -140 -80 -140 {}
T {outn} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=ctrl dir=in}
L 4 -100 -120 -80 -120 {}
T {ctrl} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=pgp dir=inout}
L 4 -100 -100 -80 -100 {}
T {pgp} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=pgn dir=inout}
L 4 -100 -80 -80 -80 {}
T {pgn} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbin dir=out}
L 4 -100 -60 -80 -60 {}
T {vbin} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vbcm dir=out}
L 4 -100 -40 -80 -40 {}
T {vbcm} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ps dir=in}
L 4 -100 -20 -80 -20 {}
T {ps} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pa dir=in}
L 4 -100 0 -80 0 {}
T {pa} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=in}
L 4 -100 20 -80 20 {}
T {ibias} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
L 4 -100 40 -80 40 {}
T {vdd} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 4 -100 60 -80 60 {}
T {vss} -75 54 0 0 0.15 0.15 {}
T {@symname k=@k} -60 105 0 0 0.2 0.2 {}
T {@name} -60 -225 0 0 0.2 0.2 {}
