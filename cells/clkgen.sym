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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
L 7 -100 40 -80 40 {}
T {clk} -75 35 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=p1 dir=out}
L 7 80 0 100 0 {}
T {p1} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=p1e dir=out}
L 7 80 20 100 20 {}
T {p1e} 75 15 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=p2 dir=out}
L 7 80 40 100 40 {}
T {p2} 75 35 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=p2e dir=out}
L 7 80 60 100 60 {}
T {p2e} 75 55 0 1 0.15 0.15 {}
T {@symname} -30 110 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
