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
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 7 -100 -50 -80 -50 {}
T {inp} -75 -55 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 7 -100 -30 -80 -30 {}
T {inn} -75 -35 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outp dir=out}
L 7 80 -90 100 -90 {}
T {outp} 75 -95 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=outn dir=out}
L 7 80 -70 100 -70 {}
T {outn} 75 -75 0 1 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ib dir=inout}
L 7 -100 -10 -80 -10 {}
T {ib} -75 -15 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=cmc dir=in}
L 7 -100 10 -80 10 {}
T {cmc} -75 5 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=cmref dir=out}
L 7 80 -50 100 -50 {}
T {cmref} 75 -55 0 1 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=cha dir=in}
L 7 -100 30 -80 30 {}
T {cha} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=cha_n dir=in}
L 7 -100 50 -80 50 {}
T {cha_n} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=chb dir=in}
L 7 -100 70 -80 70 {}
T {chb} -75 65 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=chb_n dir=in}
L 7 -100 90 -80 90 {}
T {chb_n} -75 85 0 0 0.15 0.15 {}
T {@symname} -30 90 0 0 0.2 0.2 {}
T {@name} -20 -130 0 0 0.2 0.2 {}
