v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=vbe1}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=vbe2}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=vcmi}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=bsp}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=bsn}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=bdp}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=bdn}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=tp}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=tn}
C {iopin.sym} -600 -380 0 0 {name=p12 lab=vgp}
C {iopin.sym} -600 -360 0 0 {name=p13 lab=vgn}
C {iopin.sym} -600 -340 0 0 {name=p14 lab=outp}
C {iopin.sym} -600 -320 0 0 {name=p15 lab=outn}
C {ipin.sym} -600 -300 0 0 {name=p16 lab=t1}
C {ipin.sym} -600 -280 0 0 {name=p17 lab=t2}
C {ipin.sym} -600 -260 0 0 {name=p18 lab=sa}
C {ipin.sym} -600 -240 0 0 {name=p19 lab=sa_n}
C {ipin.sym} -600 -220 0 0 {name=p20 lab=sb}
C {ipin.sym} -600 -200 0 0 {name=p21 lab=sb_n}
C {ipin.sym} -600 -180 0 0 {name=p22 lab=sc}
C {ipin.sym} -600 -160 0 0 {name=p23 lab=sc_n}
C {ipin.sym} -600 -140 0 0 {name=p24 lab=sd}
C {ipin.sym} -600 -120 0 0 {name=p25 lab=sd_n}
C {ipin.sym} -600 -100 0 0 {name=p26 lab=rs}
C {ipin.sym} -600 -80 0 0 {name=p27 lab=rs_n}
T {vbe sampling bottom plates} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bsp}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=bsp_m}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=sa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {stack of two cuts vbe1 leakage} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=bsp_m}
C {lab_pin.sym} 20 190 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=sa}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {stack of two cuts vbe1 leakage} 90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vbe1}
C {lab_pin.sym} 20 350 0 0 {name=l10 lab=bsp}
C {lab_pin.sym} -20 320 0 0 {name=l11 lab=sb_n}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {one unit, 8 kohm at 0.75 V ss} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=vbe1}
C {lab_pin.sym} 20 510 0 0 {name=l14 lab=bsn}
C {lab_pin.sym} -20 480 0 0 {name=l15 lab=sa_n}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vdd}
T {one unit, 8 kohm at 0.75 V ss} 90 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=bsn}
C {lab_pin.sym} 20 670 0 0 {name=l18 lab=bsn_m}
C {lab_pin.sym} -20 640 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 20 640 0 0 {name=l20 lab=vss}
T {stack of two cuts vbe1 leakage} 90 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=bsn_m}
C {lab_pin.sym} 20 830 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l23 lab=sb}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {stack of two cuts vbe1 leakage} 90 790 0 0 0.2 0.2 {}
T {sc and sd are not used, every vbe switch is a pmos} 500 -50 0 0 0.25 0.25 {}
T {dvbe sampling bottom plates} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l25 lab=vbe2}
C {lab_pin.sym} 20 1190 0 0 {name=l26 lab=bdp}
C {lab_pin.sym} -20 1160 0 0 {name=l27 lab=sc_n}
C {lab_pin.sym} 20 1160 0 0 {name=l28 lab=vdd}
T {12 x 38 fF, tau near 1 ns at ss} 90 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l29 lab=vbe1}
C {lab_pin.sym} 20 1350 0 0 {name=l30 lab=bdp}
C {lab_pin.sym} -20 1320 0 0 {name=l31 lab=sd_n}
C {lab_pin.sym} 20 1320 0 0 {name=l32 lab=vdd}
T {12 x 38 fF, tau near 1 ns at ss} 90 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l33 lab=vbe1}
C {lab_pin.sym} 20 1510 0 0 {name=l34 lab=bdn}
C {lab_pin.sym} -20 1480 0 0 {name=l35 lab=sc_n}
C {lab_pin.sym} 20 1480 0 0 {name=l36 lab=vdd}
T {12 x 38 fF, tau near 1 ns at ss} 90 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1640 0 0 {name=M10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l37 lab=vbe2}
C {lab_pin.sym} 20 1670 0 0 {name=l38 lab=bdn}
C {lab_pin.sym} -20 1640 0 0 {name=l39 lab=sd_n}
C {lab_pin.sym} 20 1640 0 0 {name=l40 lab=vdd}
T {12 x 38 fF, tau near 1 ns at ss} 90 1630 0 0 0.2 0.2 {}
T {top plates} 0 1920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l41 lab=tp}
C {lab_pin.sym} 20 2030 0 0 {name=l42 lab=vcmi}
C {lab_pin.sym} -20 2000 0 0 {name=l43 lab=t1}
C {lab_pin.sym} 20 2000 0 0 {name=l44 lab=vss}
T {0.3 V level, sub-kohm} 90 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l45 lab=tn}
C {lab_pin.sym} 20 2190 0 0 {name=l46 lab=vcmi}
C {lab_pin.sym} -20 2160 0 0 {name=l47 lab=t1}
C {lab_pin.sym} 20 2160 0 0 {name=l48 lab=vss}
T {0.3 V level, sub-kohm} 90 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2320 0 0 {name=M13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2290 0 0 {name=l49 lab=tp}
C {lab_pin.sym} 20 2350 0 0 {name=l50 lab=vgp}
C {lab_pin.sym} -20 2320 0 0 {name=l51 lab=t2}
C {lab_pin.sym} 20 2320 0 0 {name=l52 lab=vss}
T {carries the whole packet, low r} 90 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 0 {name=l53 lab=tn}
C {lab_pin.sym} 20 2510 0 0 {name=l54 lab=vgn}
C {lab_pin.sym} -20 2480 0 0 {name=l55 lab=t2}
C {lab_pin.sym} 20 2480 0 0 {name=l56 lab=vss}
T {carries the whole packet, low r} 90 2470 0 0 0.2 0.2 {}
T {reset} 0 2760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2840 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2810 0 0 {name=l57 lab=vgp}
C {lab_pin.sym} 20 2870 0 0 {name=l58 lab=vcmi}
C {lab_pin.sym} -20 2840 0 0 {name=l59 lab=rs}
C {lab_pin.sym} 20 2840 0 0 {name=l60 lab=vss}
T {reset is slow, small} 90 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l61 lab=vgn}
C {lab_pin.sym} 20 3030 0 0 {name=l62 lab=vcmi}
C {lab_pin.sym} -20 3000 0 0 {name=l63 lab=rs}
C {lab_pin.sym} 20 3000 0 0 {name=l64 lab=vss}
T {reset is slow, small} 90 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3160 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3130 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 20 3190 0 0 {name=l66 lab=outn}
C {lab_pin.sym} -20 3160 0 0 {name=l67 lab=rs}
C {lab_pin.sym} 20 3160 0 0 {name=l68 lab=vss}
T {0.55 V mid-rail, both halves weak} 90 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3320 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 20 3350 0 0 {name=l70 lab=outp}
C {lab_pin.sym} -20 3320 0 0 {name=l71 lab=rs_n}
C {lab_pin.sym} 20 3320 0 0 {name=l72 lab=vdd}
T {0.55 V mid-rail, both halves weak} 90 3310 0 0 0.2 0.2 {}

