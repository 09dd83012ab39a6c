v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=lat}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=rst}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=inp}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=inm}
C {opin.sym} -600 -480 0 0 {name=p7 lab=bs}
T {strobe} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=lat_n}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=lat}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {drives tail and four resets} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 190 0 0 {name=l6 lab=lat_n}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=lat}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {drives tail and four resets} 90 150 0 0 0.2 0.2 {}
T {strongarm, pmos input} 0 440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 550 0 0 {name=l10 lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l11 lab=lat_n}
C {lab_pin.sym} 20 520 0 0 {name=l12 lab=vdd}
T {tail, sets the first-phase current} 90 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 20 710 0 0 {name=l14 lab=xp}
C {lab_pin.sym} -20 680 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 20 680 0 0 {name=l16 lab=vdd}
T {input pair, 0.45 V cm at 1.08 V} 90 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 20 870 0 0 {name=l18 lab=xm}
C {lab_pin.sym} -20 840 0 0 {name=l19 lab=inm}
C {lab_pin.sym} 20 840 0 0 {name=l20 lab=vdd}
T {input pair, 0.45 V cm at 1.08 V} 90 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=xp}
C {lab_pin.sym} 20 1030 0 0 {name=l22 lab=op}
C {lab_pin.sym} -20 1000 0 0 {name=l23 lab=om}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=vdd}
T {regeneration, pmos half} 90 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l25 lab=xm}
C {lab_pin.sym} 20 1190 0 0 {name=l26 lab=om}
C {lab_pin.sym} -20 1160 0 0 {name=l27 lab=op}
C {lab_pin.sym} 20 1160 0 0 {name=l28 lab=vdd}
T {regeneration, pmos half} 90 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l29 lab=op}
C {lab_pin.sym} 20 1350 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l31 lab=om}
C {lab_pin.sym} 20 1320 0 0 {name=l32 lab=vss}
T {regeneration, nmos half} 90 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l33 lab=om}
C {lab_pin.sym} 20 1510 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 1480 0 0 {name=l35 lab=op}
C {lab_pin.sym} 20 1480 0 0 {name=l36 lab=vss}
T {regeneration, nmos half} 90 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l37 lab=op}
C {lab_pin.sym} 20 1670 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -20 1640 0 0 {name=l39 lab=lat_n}
C {lab_pin.sym} 20 1640 0 0 {name=l40 lab=vss}
T {precharge low, small} 90 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l41 lab=om}
C {lab_pin.sym} 20 1830 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l43 lab=lat_n}
C {lab_pin.sym} 20 1800 0 0 {name=l44 lab=vss}
T {precharge low, small} 90 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l45 lab=xp}
C {lab_pin.sym} 20 1990 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -20 1960 0 0 {name=l47 lab=lat_n}
C {lab_pin.sym} 20 1960 0 0 {name=l48 lab=vss}
T {clears the pair drains} 90 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l49 lab=xm}
C {lab_pin.sym} 440 550 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 400 520 0 0 {name=l51 lab=lat_n}
C {lab_pin.sym} 440 520 0 0 {name=l52 lab=vss}
T {clears the pair drains} 510 510 0 0 0.2 0.2 {}
T {sr latch and output} 0 2240 0 0 0.4 0.4 {}
T {om rises when inp is above inm, so om sets bs} 500 2270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2320 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2290 0 0 {name=l53 lab=q}
C {lab_pin.sym} 20 2350 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -20 2320 0 0 {name=l55 lab=op}
C {lab_pin.sym} 20 2320 0 0 {name=l56 lab=vss}
T {equal load on op and om} 90 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 0 {name=l57 lab=q}
C {lab_pin.sym} 20 2510 0 0 {name=l58 lab=vss}
C {lab_pin.sym} -20 2480 0 0 {name=l59 lab=rst}
C {lab_pin.sym} 20 2480 0 0 {name=l60 lab=vss}
T {equal load on op and om} 90 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l61 lab=q}
C {lab_pin.sym} 20 2670 0 0 {name=l62 lab=vss}
C {lab_pin.sym} -20 2640 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 20 2640 0 0 {name=l64 lab=vss}
T {equal load on op and om} 90 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=M17 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 2830 0 0 {name=l66 lab=q_s1}
C {lab_pin.sym} -20 2800 0 0 {name=l67 lab=op}
C {lab_pin.sym} 20 2800 0 0 {name=l68 lab=vdd}
T {three in series, wider} 90 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2960 0 0 {name=M18 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 0 {name=l69 lab=q_s1}
C {lab_pin.sym} 20 2990 0 0 {name=l70 lab=q_s2}
C {lab_pin.sym} -20 2960 0 0 {name=l71 lab=rst}
C {lab_pin.sym} 20 2960 0 0 {name=l72 lab=vdd}
T {three in series, wider} 90 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=M19 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l73 lab=q_s2}
C {lab_pin.sym} 20 3150 0 0 {name=l74 lab=q}
C {lab_pin.sym} -20 3120 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 20 3120 0 0 {name=l76 lab=vdd}
T {three in series, wider} 90 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3280 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3250 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 20 3310 0 0 {name=l78 lab=vss}
C {lab_pin.sym} -20 3280 0 0 {name=l79 lab=om}
C {lab_pin.sym} 20 3280 0 0 {name=l80 lab=vss}
T {equal load on op and om} 90 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3440 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3410 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 20 3470 0 0 {name=l82 lab=vss}
C {lab_pin.sym} -20 3440 0 0 {name=l83 lab=q}
C {lab_pin.sym} 20 3440 0 0 {name=l84 lab=vss}
T {equal load on op and om} 90 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=M22 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 20 3630 0 0 {name=l86 lab=qb_s}
C {lab_pin.sym} -20 3600 0 0 {name=l87 lab=om}
C {lab_pin.sym} 20 3600 0 0 {name=l88 lab=vdd}
T {same as the nor3, equal load} 90 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3760 0 0 {name=M23 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3730 0 0 {name=l89 lab=qb_s}
C {lab_pin.sym} 20 3790 0 0 {name=l90 lab=qb}
C {lab_pin.sym} -20 3760 0 0 {name=l91 lab=q}
C {lab_pin.sym} 20 3760 0 0 {name=l92 lab=vdd}
T {same as the nor3, equal load} 90 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2320 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2290 0 0 {name=l93 lab=q_n}
C {lab_pin.sym} 440 2350 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 400 2320 0 0 {name=l95 lab=q}
C {lab_pin.sym} 440 2320 0 0 {name=l96 lab=vss}
T {isolates the latch} 510 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2480 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2450 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 440 2510 0 0 {name=l98 lab=q_n}
C {lab_pin.sym} 400 2480 0 0 {name=l99 lab=q}
C {lab_pin.sym} 440 2480 0 0 {name=l100 lab=vdd}
T {isolates the latch} 510 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2640 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2610 0 0 {name=l101 lab=bs}
C {lab_pin.sym} 440 2670 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 400 2640 0 0 {name=l103 lab=q_n}
C {lab_pin.sym} 440 2640 0 0 {name=l104 lab=vss}
T {drives swlogic and wire} 510 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2800 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 440 2830 0 0 {name=l106 lab=bs}
C {lab_pin.sym} 400 2800 0 0 {name=l107 lab=q_n}
C {lab_pin.sym} 440 2800 0 0 {name=l108 lab=vdd}
T {drives swlogic and wire} 510 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2960 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 2930 0 0 {name=l109 lab=bs}
C {lab_pin.sym} 420 2990 0 0 {name=l110 lab=vss}
T {route to swlogic} 510 2950 0 0 0.2 0.2 {}
