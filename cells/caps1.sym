v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=bsp dir=inout}
L 7 -100 -100 -80 -100 {}
T {bsp} -75 -105 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bsn dir=inout}
L 7 -100 -60 -80 -60 {}
T {bsn} -75 -65 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bdp dir=inout}
L 7 -100 -20 -80 -20 {}
T {bdp} -75 -25 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=bdn dir=inout}
L 7 -100 20 -80 20 {}
T {bdn} -75 15 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=tp dir=inout}
L 7 80 -100 100 -100 {}
T {tp} 75 -105 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=tn dir=inout}
L 7 80 -60 100 -60 {}
T {tn} 75 -65 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vgp dir=inout}
L 7 80 -20 100 -20 {}
T {vgp} 75 -25 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vgn dir=inout}
L 7 80 20 100 20 {}
T {vgn} 75 15 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=outp dir=inout}
L 7 80 60 100 60 {}
T {outp} 75 55 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=outn dir=inout}
L 7 80 100 100 100 {}
T {outn} 75 95 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 7 -100 60 -80 60 {}
T {vss} -75 55 0 0 0.15 0.15 {}
T {@symname} -70 115 0 0 0.2 0.2 {}
T {@name} -80 -165 0 0 0.2 0.2 {}
