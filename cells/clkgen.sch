v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -540 0 0 {name=p4 lab=p1}
C {opin.sym} -600 -520 0 0 {name=p5 lab=p1e}
C {opin.sym} -600 -500 0 0 {name=p6 lab=p2}
C {opin.sym} -600 -480 0 0 {name=p7 lab=p2e}
T {clock input buffer} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {squares the 0.5 ns bench edge} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 190 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {squares the 0.5 ns bench edge} 90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 20 350 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {small, drives one nand input} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 510 0 0 {name=l14 lab=ck}
C {lab_pin.sym} -20 480 0 0 {name=l15 lab=ckb}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vdd}
T {small, drives one nand input} 90 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 0 670 0 0 {name=l18 lab=vss}
T {input wire from the pad side} 90 630 0 0 0.2 0.2 {}
T {phase 1 branch} 0 920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 20 1030 0 0 {name=l20 lab=x1_s}
C {lab_pin.sym} -20 1000 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 20 1000 0 0 {name=l22 lab=vss}
T {minimum size, light load} 90 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l23 lab=x1_s}
C {lab_pin.sym} 20 1190 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -20 1160 0 0 {name=l25 lab=y2}
C {lab_pin.sym} 20 1160 0 0 {name=l26 lab=vss}
T {minimum size, light load} 90 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1350 0 0 {name=l28 lab=x1}
C {lab_pin.sym} -20 1320 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 20 1320 0 0 {name=l30 lab=vdd}
T {minimum size, light load} 90 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 1510 0 0 {name=l32 lab=x1}
C {lab_pin.sym} -20 1480 0 0 {name=l33 lab=y2}
C {lab_pin.sym} 20 1480 0 0 {name=l34 lab=vdd}
T {minimum size, light load} 90 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 0 {name=l35 lab=p1e}
C {lab_pin.sym} 20 1670 0 0 {name=l36 lab=vss}
C {lab_pin.sym} -20 1640 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 20 1640 0 0 {name=l38 lab=vss}
T {drives the delay stage and swlogic} 90 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 1830 0 0 {name=l40 lab=p1e}
C {lab_pin.sym} -20 1800 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 20 1800 0 0 {name=l42 lab=vdd}
T {drives the delay stage and swlogic} 90 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=M11 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l43 lab=a1}
C {lab_pin.sym} 20 1990 0 0 {name=l44 lab=vss}
C {lab_pin.sym} -20 1960 0 0 {name=l45 lab=p1e}
C {lab_pin.sym} 20 1960 0 0 {name=l46 lab=vss}
T {long l sets the early delay} 90 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2120 0 0 {name=M12 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 2150 0 0 {name=l48 lab=a1}
C {lab_pin.sym} -20 2120 0 0 {name=l49 lab=p1e}
C {lab_pin.sym} 20 2120 0 0 {name=l50 lab=vdd}
T {long l sets the early delay} 90 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 2310 0 0 {name=l52 lab=vss}
C {lab_pin.sym} -20 2280 0 0 {name=l53 lab=a1}
C {lab_pin.sym} 20 2280 0 0 {name=l54 lab=vss}
T {mos cap, early delay load} 90 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2440 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 0 {name=l55 lab=p1}
C {lab_pin.sym} 20 2470 0 0 {name=l56 lab=vss}
C {lab_pin.sym} -20 2440 0 0 {name=l57 lab=a1}
C {lab_pin.sym} 20 2440 0 0 {name=l58 lab=vss}
T {squares the slow edge} 90 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 440 1030 0 0 {name=l60 lab=p1}
C {lab_pin.sym} 400 1000 0 0 {name=l61 lab=a1}
C {lab_pin.sym} 440 1000 0 0 {name=l62 lab=vdd}
T {squares the slow edge} 510 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1160 0 0 {name=M16 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1130 0 0 {name=l63 lab=b1}
C {lab_pin.sym} 440 1190 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 400 1160 0 0 {name=l65 lab=p1}
C {lab_pin.sym} 440 1160 0 0 {name=l66 lab=vss}
T {long l sets the non-overlap gap} 510 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1320 0 0 {name=M17 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 440 1350 0 0 {name=l68 lab=b1}
C {lab_pin.sym} 400 1320 0 0 {name=l69 lab=p1}
C {lab_pin.sym} 440 1320 0 0 {name=l70 lab=vdd}
T {long l sets the non-overlap gap} 510 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1480 0 0 {name=M18 l=2.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1450 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 440 1510 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 400 1480 0 0 {name=l73 lab=b1}
C {lab_pin.sym} 440 1480 0 0 {name=l74 lab=vss}
T {mos cap, gap delay load} 510 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1640 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1610 0 0 {name=l75 lab=c1}
C {lab_pin.sym} 440 1670 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 400 1640 0 0 {name=l77 lab=b1}
C {lab_pin.sym} 440 1640 0 0 {name=l78 lab=vss}
T {squares the slow edge} 510 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 440 1830 0 0 {name=l80 lab=c1}
C {lab_pin.sym} 400 1800 0 0 {name=l81 lab=b1}
C {lab_pin.sym} 440 1800 0 0 {name=l82 lab=vdd}
T {squares the slow edge} 510 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1960 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1930 0 0 {name=l83 lab=y1}
C {lab_pin.sym} 440 1990 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 400 1960 0 0 {name=l85 lab=c1}
C {lab_pin.sym} 440 1960 0 0 {name=l86 lab=vss}
T {feedback to the other nand} 510 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2120 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2090 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 440 2150 0 0 {name=l88 lab=y1}
C {lab_pin.sym} 400 2120 0 0 {name=l89 lab=c1}
C {lab_pin.sym} 440 2120 0 0 {name=l90 lab=vdd}
T {feedback to the other nand} 510 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2280 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 2250 0 0 {name=l91 lab=p1}
C {lab_pin.sym} 420 2310 0 0 {name=l92 lab=vss}
T {route to swlogic} 510 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2440 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 2410 0 0 {name=l93 lab=p1e}
C {lab_pin.sym} 420 2470 0 0 {name=l94 lab=vss}
T {route to swlogic} 510 2430 0 0 0.2 0.2 {}
T {phase 2 branch} 0 2720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l95 lab=x2}
C {lab_pin.sym} 20 2830 0 0 {name=l96 lab=x2_s}
C {lab_pin.sym} -20 2800 0 0 {name=l97 lab=ckb}
C {lab_pin.sym} 20 2800 0 0 {name=l98 lab=vss}
T {minimum size, light load} 90 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2960 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 0 {name=l99 lab=x2_s}
C {lab_pin.sym} 20 2990 0 0 {name=l100 lab=vss}
C {lab_pin.sym} -20 2960 0 0 {name=l101 lab=y1}
C {lab_pin.sym} 20 2960 0 0 {name=l102 lab=vss}
T {minimum size, light load} 90 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 20 3150 0 0 {name=l104 lab=x2}
C {lab_pin.sym} -20 3120 0 0 {name=l105 lab=ckb}
C {lab_pin.sym} 20 3120 0 0 {name=l106 lab=vdd}
T {minimum size, light load} 90 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3280 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3250 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 3310 0 0 {name=l108 lab=x2}
C {lab_pin.sym} -20 3280 0 0 {name=l109 lab=y1}
C {lab_pin.sym} 20 3280 0 0 {name=l110 lab=vdd}
T {minimum size, light load} 90 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3440 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3410 0 0 {name=l111 lab=p2e}
C {lab_pin.sym} 20 3470 0 0 {name=l112 lab=vss}
C {lab_pin.sym} -20 3440 0 0 {name=l113 lab=x2}
C {lab_pin.sym} 20 3440 0 0 {name=l114 lab=vss}
T {drives the delay stage and swlogic} 90 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 3630 0 0 {name=l116 lab=p2e}
C {lab_pin.sym} -20 3600 0 0 {name=l117 lab=x2}
C {lab_pin.sym} 20 3600 0 0 {name=l118 lab=vdd}
T {drives the delay stage and swlogic} 90 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3760 0 0 {name=M29 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3730 0 0 {name=l119 lab=a2}
C {lab_pin.sym} 20 3790 0 0 {name=l120 lab=vss}
C {lab_pin.sym} -20 3760 0 0 {name=l121 lab=p2e}
C {lab_pin.sym} 20 3760 0 0 {name=l122 lab=vss}
T {long l sets the early delay} 90 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3920 0 0 {name=M30 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3890 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 3950 0 0 {name=l124 lab=a2}
C {lab_pin.sym} -20 3920 0 0 {name=l125 lab=p2e}
C {lab_pin.sym} 20 3920 0 0 {name=l126 lab=vdd}
T {long l sets the early delay} 90 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4080 0 0 {name=M31 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4050 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 4110 0 0 {name=l128 lab=vss}
C {lab_pin.sym} -20 4080 0 0 {name=l129 lab=a2}
C {lab_pin.sym} 20 4080 0 0 {name=l130 lab=vss}
T {mos cap, early delay load} 90 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4240 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4210 0 0 {name=l131 lab=p2}
C {lab_pin.sym} 20 4270 0 0 {name=l132 lab=vss}
C {lab_pin.sym} -20 4240 0 0 {name=l133 lab=a2}
C {lab_pin.sym} 20 4240 0 0 {name=l134 lab=vss}
T {squares the slow edge} 90 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2800 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 440 2830 0 0 {name=l136 lab=p2}
C {lab_pin.sym} 400 2800 0 0 {name=l137 lab=a2}
C {lab_pin.sym} 440 2800 0 0 {name=l138 lab=vdd}
T {squares the slow edge} 510 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2960 0 0 {name=M34 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2930 0 0 {name=l139 lab=b2}
C {lab_pin.sym} 440 2990 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 400 2960 0 0 {name=l141 lab=p2}
C {lab_pin.sym} 440 2960 0 0 {name=l142 lab=vss}
T {long l sets the non-overlap gap} 510 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3120 0 0 {name=M35 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3090 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 440 3150 0 0 {name=l144 lab=b2}
C {lab_pin.sym} 400 3120 0 0 {name=l145 lab=p2}
C {lab_pin.sym} 440 3120 0 0 {name=l146 lab=vdd}
T {long l sets the non-overlap gap} 510 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3280 0 0 {name=M36 l=2.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3250 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 440 3310 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 400 3280 0 0 {name=l149 lab=b2}
C {lab_pin.sym} 440 3280 0 0 {name=l150 lab=vss}
T {mos cap, gap delay load} 510 3270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3440 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3410 0 0 {name=l151 lab=c2}
C {lab_pin.sym} 440 3470 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 400 3440 0 0 {name=l153 lab=b2}
C {lab_pin.sym} 440 3440 0 0 {name=l154 lab=vss}
T {squares the slow edge} 510 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3600 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3570 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 440 3630 0 0 {name=l156 lab=c2}
C {lab_pin.sym} 400 3600 0 0 {name=l157 lab=b2}
C {lab_pin.sym} 440 3600 0 0 {name=l158 lab=vdd}
T {squares the slow edge} 510 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3760 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3730 0 0 {name=l159 lab=y2}
C {lab_pin.sym} 440 3790 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 400 3760 0 0 {name=l161 lab=c2}
C {lab_pin.sym} 440 3760 0 0 {name=l162 lab=vss}
T {feedback to the other nand} 510 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3920 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3890 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 440 3950 0 0 {name=l164 lab=y2}
C {lab_pin.sym} 400 3920 0 0 {name=l165 lab=c2}
C {lab_pin.sym} 440 3920 0 0 {name=l166 lab=vdd}
T {feedback to the other nand} 510 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4080 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 4050 0 0 {name=l167 lab=p2}
C {lab_pin.sym} 420 4110 0 0 {name=l168 lab=vss}
T {route to swlogic} 510 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4240 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 4210 0 0 {name=l169 lab=p2e}
C {lab_pin.sym} 420 4270 0 0 {name=l170 lab=vss}
T {route to swlogic} 510 4230 0 0 0.2 0.2 {}
