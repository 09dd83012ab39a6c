v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -260 80 -260 {}
L 4 -80 260 80 260 {}
L 4 -80 -260 -80 260 {}
L 4 80 -260 80 260 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=vdd dir=inout}
L 7 -100 -220 -80 -220 {}
T {vdd} -75 -225 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=vss dir=inout}
L 7 -100 -180 -80 -180 {}
T {vss} -75 -185 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=clk dir=in}
L 7 -100 -140 -80 -140 {}
T {clk} -75 -145 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=rst dir=in}
L 7 -100 -100 -80 -100 {}
T {rst} -75 -105 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=chop dir=in}
L 7 -100 -60 -80 -60 {}
T {chop} -75 -65 0 0 0.15 0.15 {}
B 5 97.5 -222.5 102.5 -217.5 {name=a0 dir=out}
L 7 80 -220 100 -220 {}
T {a0} 75 -225 0 1 0.15 0.15 {}
B 5 97.5 -182.5 102.5 -177.5 {name=a1 dir=out}
L 7 80 -180 100 -180 {}
T {a1} 75 -185 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=a2 dir=out}
L 7 80 -140 100 -140 {}
T {a2} 75 -145 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=a3 dir=out}
L 7 80 -100 100 -100 {}
T {a3} 75 -105 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=a4 dir=out}
L 7 80 -60 100 -60 {}
T {a4} 75 -65 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=a5 dir=out}
L 7 80 -20 100 -20 {}
T {a5} 75 -25 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=b0 dir=out}
L 7 80 20 100 20 {}
T {b0} 75 15 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=b1 dir=out}
L 7 80 60 100 60 {}
T {b1} 75 55 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=b2 dir=out}
L 7 80 100 100 100 {}
T {b2} 75 95 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=b3 dir=out}
L 7 80 140 100 140 {}
T {b3} 75 135 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=b4 dir=out}
L 7 80 180 100 180 {}
T {b4} 75 175 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=b5 dir=out}
L 7 80 220 100 220 {}
T {b5} 75 215 0 1 0.15 0.15 {}
T {@symname} -70 235 0 0 0.2 0.2 {}
T {@name} -80 -285 0 0 0.2 0.2 {}
