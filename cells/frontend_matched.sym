v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -360 80 -360 {}
L 4 -80 360 80 360 {}
L 4 -80 -360 -80 360 {}
L 4 80 -360 80 360 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=vdd dir=inout}
L 7 -100 -320 -80 -320 {}
T {vdd} -75 -325 0 0 0.15 0.15 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=vss dir=inout}
L 7 -100 -280 -80 -280 {}
T {vss} -75 -285 0 0 0.15 0.15 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=vbp dir=in}
L 7 -100 -240 -80 -240 {}
T {vbp} -75 -245 0 0 0.15 0.15 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=vbpc dir=in}
L 7 -100 -200 -80 -200 {}
T {vbpc} -75 -205 0 0 0.15 0.15 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=swap dir=in}
L 7 -100 -160 -80 -160 {}
T {swap} -75 -165 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=a0 dir=in}
L 7 -100 -120 -80 -120 {}
T {a0} -75 -125 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=a1 dir=in}
L 7 -100 -80 -80 -80 {}
T {a1} -75 -85 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=a2 dir=in}
L 7 -100 -40 -80 -40 {}
T {a2} -75 -45 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=a3 dir=in}
L 7 -100 0 -80 0 {}
T {a3} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=a4 dir=in}
L 7 -100 40 -80 40 {}
T {a4} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=a5 dir=in}
L 7 -100 80 -80 80 {}
T {a5} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=b0 dir=in}
L 7 -100 120 -80 120 {}
T {b0} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=b1 dir=in}
L 7 -100 160 -80 160 {}
T {b1} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=b2 dir=in}
L 7 -100 200 -80 200 {}
T {b2} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=b3 dir=in}
L 7 -100 240 -80 240 {}
T {b3} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=b4 dir=in}
L 7 -100 280 -80 280 {}
T {b4} -75 275 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=b5 dir=in}
L 7 -100 320 -80 320 {}
T {b5} -75 315 0 0 0.15 0.15 {}
B 5 97.5 -322.5 102.5 -317.5 {name=vbe1 dir=out}
L 7 80 -320 100 -320 {}
T {vbe1} 75 -325 0 1 0.15 0.15 {}
B 5 97.5 -282.5 102.5 -277.5 {name=vbe2 dir=out}
L 7 80 -280 100 -280 {}
T {vbe2} 75 -285 0 1 0.15 0.15 {}
T {@symname} -70 335 0 0 0.2 0.2 {}
T {@name} -80 -385 0 0 0.2 0.2 {}
