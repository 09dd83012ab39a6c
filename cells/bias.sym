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
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
L 7 -100 -120 -80 -120 {}
T {vdd} -75 -125 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vss dir=inout}
L 7 -100 -80 -80 -80 {}
T {vss} -75 -85 0 0 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ibo1 dir=inout}
L 7 80 -120 100 -120 {}
T {ibo1} 75 -125 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ibo2 dir=inout}
L 7 80 -80 100 -80 {}
T {ibo2} 75 -85 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp dir=out}
L 7 80 -40 100 -40 {}
T {vbp} 75 -45 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbpc dir=out}
L 7 80 0 100 0 {}
T {vbpc} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vcmi dir=out}
L 7 80 40 100 40 {}
T {vcmi} 75 35 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vcmo1 dir=out}
L 7 80 80 100 80 {}
T {vcmo1} 75 75 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vcmo2 dir=out}
L 7 80 120 100 120 {}
T {vcmo2} 75 115 0 1 0.15 0.15 {}
T {@symname} -70 135 0 0 0.2 0.2 {}
T {@name} -80 -185 0 0 0.2 0.2 {}
