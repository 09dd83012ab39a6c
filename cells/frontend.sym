v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 7 -100 -60 -80 -60 {}
T {vdd} -75 -65 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
L 7 -100 -20 -80 -20 {}
T {vss} -75 -25 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in}
L 7 -100 20 -80 20 {}
T {vbp} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbpc dir=in}
L 7 -100 60 -80 60 {}
T {vbpc} -75 55 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vbe1 dir=out}
L 7 80 -60 100 -60 {}
T {vbe1} 75 -65 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbe2 dir=out}
L 7 80 -20 100 -20 {}
T {vbe2} 75 -25 0 1 0.15 0.15 {}
T {@symname} -70 75 0 0 0.2 0.2 {}
T {@name} -80 -125 0 0 0.2 0.2 {}
