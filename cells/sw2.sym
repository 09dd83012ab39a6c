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
L 4 -80 720 80 720 {}
L 4 -80 -20 -80 720 {}
L 4 80 -20 80 720 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbe1 dir=inout}
L 7 -100 40 -80 40 {}
T {vbe1} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbe2 dir=inout}
L 7 -100 60 -80 60 {}
T {vbe2} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcmi dir=inout}
L 7 -100 80 -80 80 {}
T {vcmi} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=bsp dir=inout}
L 7 -100 100 -80 100 {}
T {bsp} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=bsn dir=inout}
L 7 -100 120 -80 120 {}
T {bsn} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=bdp dir=inout}
L 7 -100 140 -80 140 {}
T {bdp} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=bdn dir=inout}
L 7 -100 160 -80 160 {}
T {bdn} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=tp dir=inout}
L 7 -100 180 -80 180 {}
T {tp} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=tn dir=inout}
L 7 -100 200 -80 200 {}
T {tn} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=vgp dir=inout}
L 7 -100 220 -80 220 {}
T {vgp} -75 215 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vgn dir=inout}
L 7 -100 240 -80 240 {}
T {vgn} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=outp dir=inout}
L 7 -100 260 -80 260 {}
T {outp} -75 255 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=outn dir=inout}
L 7 -100 280 -80 280 {}
T {outn} -75 275 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=t1 dir=in}
L 7 -100 300 -80 300 {}
T {t1} -75 295 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=t2 dir=in}
L 7 -100 320 -80 320 {}
T {t2} -75 315 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=sa dir=in}
L 7 -100 340 -80 340 {}
T {sa} -75 335 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=sa_n dir=in}
L 7 -100 360 -80 360 {}
T {sa_n} -75 355 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=sb dir=in}
L 7 -100 380 -80 380 {}
T {sb} -75 375 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=sb_n dir=in}
L 7 -100 400 -80 400 {}
T {sb_n} -75 395 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=sc dir=in}
L 7 -100 420 -80 420 {}
T {sc} -75 415 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=sc_n dir=in}
L 7 -100 440 -80 440 {}
T {sc_n} -75 435 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=sd dir=in}
L 7 -100 460 -80 460 {}
T {sd} -75 455 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=sd_n dir=in}
L 7 -100 480 -80 480 {}
T {sd_n} -75 475 0 0 0.15 0.15 {}
B 5 -102.5 497.5 -97.5 502.5 {name=rs dir=in}
L 7 -100 500 -80 500 {}
T {rs} -75 495 0 0 0.15 0.15 {}
B 5 -102.5 517.5 -97.5 522.5 {name=rs_n dir=in}
L 7 -100 520 -80 520 {}
T {rs_n} -75 515 0 0 0.15 0.15 {}
B 5 -102.5 537.5 -97.5 542.5 {name=bop dir=inout}
L 7 -100 540 -80 540 {}
T {bop} -75 535 0 0 0.15 0.15 {}
B 5 -102.5 557.5 -97.5 562.5 {name=bon dir=inout}
L 7 -100 560 -80 560 {}
T {bon} -75 555 0 0 0.15 0.15 {}
B 5 -102.5 577.5 -97.5 582.5 {name=xp dir=inout}
L 7 -100 580 -80 580 {}
T {xp} -75 575 0 0 0.15 0.15 {}
B 5 -102.5 597.5 -97.5 602.5 {name=xn dir=inout}
L 7 -100 600 -80 600 {}
T {xn} -75 595 0 0 0.15 0.15 {}
B 5 -102.5 617.5 -97.5 622.5 {name=q1 dir=in}
L 7 -100 620 -80 620 {}
T {q1} -75 615 0 0 0.15 0.15 {}
B 5 -102.5 637.5 -97.5 642.5 {name=q1_n dir=in}
L 7 -100 640 -80 640 {}
T {q1_n} -75 635 0 0 0.15 0.15 {}
B 5 -102.5 657.5 -97.5 662.5 {name=q2 dir=in}
L 7 -100 660 -80 660 {}
T {q2} -75 655 0 0 0.15 0.15 {}
B 5 -102.5 677.5 -97.5 682.5 {name=q2_n dir=in}
L 7 -100 680 -80 680 {}
T {q2_n} -75 675 0 0 0.15 0.15 {}
T {@symname} -30 730 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
