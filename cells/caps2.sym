v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=bsp dir=inout}
L 7 -100 -120 -80 -120 {}
T {bsp} -75 -125 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=bsn dir=inout}
L 7 -100 -80 -80 -80 {}
T {bsn} -75 -85 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=bdp dir=inout}
L 7 -100 -40 -80 -40 {}
T {bdp} -75 -45 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=bdn dir=inout}
L 7 -100 0 -80 0 {}
T {bdn} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bop dir=inout}
L 7 -100 40 -80 40 {}
T {bop} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bon dir=inout}
L 7 -100 80 -80 80 {}
T {bon} -75 75 0 0 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=tp dir=inout}
L 7 80 -120 100 -120 {}
T {tp} 75 -125 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=tn dir=inout}
L 7 80 -80 100 -80 {}
T {tn} 75 -85 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vgp dir=inout}
L 7 80 -40 100 -40 {}
T {vgp} 75 -45 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vgn dir=inout}
L 7 80 0 100 0 {}
T {vgn} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=outp dir=inout}
L 7 80 40 100 40 {}
T {outp} 75 35 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=outn dir=inout}
L 7 80 80 100 80 {}
T {outn} 75 75 0 1 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout}
L 7 -100 120 -80 120 {}
T {vss} -75 115 0 0 0.15 0.15 {}
T {@symname} -70 135 0 0 0.2 0.2 {}
T {@name} -80 -185 0 0 0.2 0.2 {}
