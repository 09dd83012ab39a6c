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
L 4 -80 440 80 440 {}
L 4 -80 -20 -80 440 {}
L 4 80 -20 80 440 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=p1 dir=in}
L 7 -100 40 -80 40 {}
T {p1} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=p1e dir=in}
L 7 -100 60 -80 60 {}
T {p1e} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=p2 dir=in}
L 7 -100 80 -80 80 {}
T {p2} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=p2e dir=in}
L 7 -100 100 -80 100 {}
T {p2e} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=bs dir=in}
L 7 -100 120 -80 120 {}
T {bs} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=rst dir=in}
L 7 -100 140 -80 140 {}
T {rst} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=chop dir=in}
L 7 -100 160 -80 160 {}
T {chop} -75 155 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=t1 dir=out}
L 7 80 0 100 0 {}
T {t1} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=t2 dir=out}
L 7 80 20 100 20 {}
T {t2} 75 15 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=sa dir=out}
L 7 80 40 100 40 {}
T {sa} 75 35 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=sa_n dir=out}
L 7 80 60 100 60 {}
T {sa_n} 75 55 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=sb dir=out}
L 7 80 80 100 80 {}
T {sb} 75 75 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=sb_n dir=out}
L 7 80 100 100 100 {}
T {sb_n} 75 95 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=sc dir=out}
L 7 80 120 100 120 {}
T {sc} 75 115 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=sc_n dir=out}
L 7 80 140 100 140 {}
T {sc_n} 75 135 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=sd dir=out}
L 7 80 160 100 160 {}
T {sd} 75 155 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=sd_n dir=out}
L 7 80 180 100 180 {}
T {sd_n} 75 175 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=rs dir=out}
L 7 80 200 100 200 {}
T {rs} 75 195 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=rs_n dir=out}
L 7 80 220 100 220 {}
T {rs_n} 75 215 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=q1 dir=out}
L 7 80 240 100 240 {}
T {q1} 75 235 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=q1_n dir=out}
L 7 80 260 100 260 {}
T {q1_n} 75 255 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=q2 dir=out}
L 7 80 280 100 280 {}
T {q2} 75 275 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=q2_n dir=out}
L 7 80 300 100 300 {}
T {q2_n} 75 295 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=cha dir=out}
L 7 80 320 100 320 {}
T {cha} 75 315 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=cha_n dir=out}
L 7 80 340 100 340 {}
T {cha_n} 75 335 0 1 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=chb dir=out}
L 7 80 360 100 360 {}
T {chb} 75 355 0 1 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=chb_n dir=out}
L 7 80 380 100 380 {}
T {chb_n} 75 375 0 1 0.15 0.15 {}
B 5 97.5 397.5 102.5 402.5 {name=lat dir=out}
L 7 80 400 100 400 {}
T {lat} 75 395 0 1 0.15 0.15 {}
T {@symname} -30 450 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
