v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
L 7 -100 -90 -80 -90 {}
T {vdd} -75 -95 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout}
L 7 -100 -70 -80 -70 {}
T {vss} -75 -75 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=outp dir=in}
L 7 -100 -50 -80 -50 {}
T {outp} -75 -55 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=outn dir=in}
L 7 -100 -30 -80 -30 {}
T {outn} -75 -35 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vcmo dir=in}
L 7 -100 -10 -80 -10 {}
T {vcmo} -75 -15 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=cmref dir=in}
L 7 -100 10 -80 10 {}
T {cmref} -75 5 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=cmc dir=out}
L 7 80 -90 100 -90 {}
T {cmc} 75 -95 0 1 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=q1 dir=in}
L 7 -100 30 -80 30 {}
T {q1} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=q1_n dir=in}
L 7 -100 50 -80 50 {}
T {q1_n} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=q2 dir=in}
L 7 -100 70 -80 70 {}
T {q2} -75 65 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=q2_n dir=in}
L 7 -100 90 -80 90 {}
T {q2_n} -75 85 0 0 0.15 0.15 {}
T {@symname} -30 90 0 0 0.2 0.2 {}
T {@name} -20 -130 0 0 0.2 0.2 {}
