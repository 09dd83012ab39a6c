v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=lat dir=in}
L 7 -100 40 -80 40 {}
T {lat} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=rst dir=in}
L 7 -100 60 -80 60 {}
T {rst} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=inp dir=in}
L 7 -100 80 -80 80 {}
T {inp} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=inm dir=in}
L 7 -100 100 -80 100 {}
T {inm} -75 95 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=bs dir=out}
L 7 80 0 100 0 {}
T {bs} 75 -5 0 1 0.15 0.15 {}
T {@symname} -30 150 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
