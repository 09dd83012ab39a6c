v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -900 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1900 -870 0 0 {name=p_vss lab=vss}
C {ipin.sym} -1900 -840 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -1900 -810 0 0 {name=p_vbpc lab=vbpc}
C {ipin.sym} -1900 -780 0 0 {name=p_swap lab=swap}
C {ipin.sym} -1900 -750 0 0 {name=p_a0 lab=a0}
C {ipin.sym} -1900 -720 0 0 {name=p_a1 lab=a1}
C {ipin.sym} -1900 -690 0 0 {name=p_a2 lab=a2}
C {ipin.sym} -1900 -660 0 0 {name=p_a3 lab=a3}
C {ipin.sym} -1900 -630 0 0 {name=p_a4 lab=a4}
C {ipin.sym} -1900 -600 0 0 {name=p_a5 lab=a5}
C {ipin.sym} -1900 -570 0 0 {name=p_b0 lab=b0}
C {ipin.sym} -1900 -540 0 0 {name=p_b1 lab=b1}
C {ipin.sym} -1900 -510 0 0 {name=p_b2 lab=b2}
C {ipin.sym} -1900 -480 0 0 {name=p_b3 lab=b3}
C {ipin.sym} -1900 -450 0 0 {name=p_b4 lab=b4}
C {ipin.sym} -1900 -420 0 0 {name=p_b5 lab=b5}
C {opin.sym} -1900 -390 0 0 {name=p_vbe1 lab=vbe1}
C {opin.sym} -1900 -360 0 0 {name=p_vbe2 lab=vbe2}
T {unit current sources, each steered by its two cascodes to group a or b} -1400 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -800 0 0 {name=MS0 w=26u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -830 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1420 -800 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -1380 -770 0 0 {name=l3 lab=unit0}
C {lab_pin.sym} -1380 -800 0 0 {name=l4 lab=vdd}
T {3.25 x mp2 of bias and 52 um2 for matching, 5.7 uA at tt from a 1.84 uA core and 3.8 uA at slow_cold, because vbe1 recovers from each sampling dip with the time constant of the 1x group, which only this current sets} -1330 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -600 0 0 {name=MCA0 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1480 -630 0 0 {name=l5 lab=unit0}
C {lab_pin.sym} -1520 -600 0 0 {name=l6 lab=ga0}
C {lab_pin.sym} -1480 -570 0 0 {name=l7 lab=nqa}
C {lab_pin.sym} -1480 -600 0 0 {name=l8 lab=vdd}
T {wide, saturates with the 5x group at 0.77 V and vdd at 1.08 V, l as in the cascode replica of bias} -1430 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -600 0 0 {name=MCB0 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -630 0 0 {name=l9 lab=unit0}
C {lab_pin.sym} -1320 -600 0 0 {name=l10 lab=gb0}
C {lab_pin.sym} -1280 -570 0 0 {name=l11 lab=nqb}
C {lab_pin.sym} -1280 -600 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -800 0 0 {name=MS1 w=26u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -830 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -920 -800 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} -880 -770 0 0 {name=l15 lab=unit1}
C {lab_pin.sym} -880 -800 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -600 0 0 {name=MCA1 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -630 0 0 {name=l17 lab=unit1}
C {lab_pin.sym} -1020 -600 0 0 {name=l18 lab=ga1}
C {lab_pin.sym} -980 -570 0 0 {name=l19 lab=nqa}
C {lab_pin.sym} -980 -600 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -600 0 0 {name=MCB1 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -630 0 0 {name=l21 lab=unit1}
C {lab_pin.sym} -820 -600 0 0 {name=l22 lab=gb1}
C {lab_pin.sym} -780 -570 0 0 {name=l23 lab=nqb}
C {lab_pin.sym} -780 -600 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -800 0 0 {name=MS2 w=26u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -830 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -420 -800 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} -380 -770 0 0 {name=l27 lab=unit2}
C {lab_pin.sym} -380 -800 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -600 0 0 {name=MCA2 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -630 0 0 {name=l29 lab=unit2}
C {lab_pin.sym} -520 -600 0 0 {name=l30 lab=ga2}
C {lab_pin.sym} -480 -570 0 0 {name=l31 lab=nqa}
C {lab_pin.sym} -480 -600 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MCB2 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l33 lab=unit2}
C {lab_pin.sym} -320 -600 0 0 {name=l34 lab=gb2}
C {lab_pin.sym} -280 -570 0 0 {name=l35 lab=nqb}
C {lab_pin.sym} -280 -600 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -800 0 0 {name=MS3 w=26u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -830 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 80 -800 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 120 -770 0 0 {name=l39 lab=unit3}
C {lab_pin.sym} 120 -800 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MCA3 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l41 lab=unit3}
C {lab_pin.sym} -20 -600 0 0 {name=l42 lab=ga3}
C {lab_pin.sym} 20 -570 0 0 {name=l43 lab=nqa}
C {lab_pin.sym} 20 -600 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MCB3 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l45 lab=unit3}
C {lab_pin.sym} 180 -600 0 0 {name=l46 lab=gb3}
C {lab_pin.sym} 220 -570 0 0 {name=l47 lab=nqb}
C {lab_pin.sym} 220 -600 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MS4 w=26u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 620 -770 0 0 {name=l51 lab=unit4}
C {lab_pin.sym} 620 -800 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MCA4 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 0 {name=l53 lab=unit4}
C {lab_pin.sym} 480 -600 0 0 {name=l54 lab=ga4}
C {lab_pin.sym} 520 -570 0 0 {name=l55 lab=nqa}
C {lab_pin.sym} 520 -600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MCB4 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 0 {name=l57 lab=unit4}
C {lab_pin.sym} 680 -600 0 0 {name=l58 lab=gb4}
C {lab_pin.sym} 720 -570 0 0 {name=l59 lab=nqb}
C {lab_pin.sym} 720 -600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -800 0 0 {name=MS5 w=26u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1080 -800 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1120 -770 0 0 {name=l63 lab=unit5}
C {lab_pin.sym} 1120 -800 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MCA5 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l65 lab=unit5}
C {lab_pin.sym} 980 -600 0 0 {name=l66 lab=ga5}
C {lab_pin.sym} 1020 -570 0 0 {name=l67 lab=nqa}
C {lab_pin.sym} 1020 -600 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MCB5 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l69 lab=unit5}
C {lab_pin.sym} 1180 -600 0 0 {name=l70 lab=gb5}
C {lab_pin.sym} 1220 -570 0 0 {name=l71 lab=nqb}
C {lab_pin.sym} 1220 -600 0 0 {name=l72 lab=vdd}
T {cascode gate selection, vbpc when the unit's group input is high, vdd otherwise} -1400 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -300 0 0 {name=MPA0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1480 -330 0 0 {name=l73 lab=ga0}
C {lab_pin.sym} -1520 -300 0 0 {name=l74 lab=b0}
C {lab_pin.sym} -1480 -270 0 0 {name=l75 lab=vbpc}
C {lab_pin.sym} -1480 -300 0 0 {name=l76 lab=vdd}
T {pmos pass, 4 um so that a new cascode gate still reaches vbpc within a few ns at slow_cold, where vbpc of 0.48 V leaves the pass near its threshold} -1430 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -150 0 0 {name=MUA0 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1480 -180 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -1520 -150 0 0 {name=l78 lab=a0}
C {lab_pin.sym} -1480 -120 0 0 {name=l79 lab=ga0}
C {lab_pin.sym} -1480 -150 0 0 {name=l80 lab=vdd}
T {weak pull-up, so a unit's new cascode conducts before its old one opens} -1430 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -300 0 0 {name=MPB0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -330 0 0 {name=l81 lab=gb0}
C {lab_pin.sym} -1320 -300 0 0 {name=l82 lab=a0}
C {lab_pin.sym} -1280 -270 0 0 {name=l83 lab=vbpc}
C {lab_pin.sym} -1280 -300 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -150 0 0 {name=MUB0 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -180 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -1320 -150 0 0 {name=l86 lab=b0}
C {lab_pin.sym} -1280 -120 0 0 {name=l87 lab=gb0}
C {lab_pin.sym} -1280 -150 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -300 0 0 {name=MPA1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -330 0 0 {name=l89 lab=ga1}
C {lab_pin.sym} -1020 -300 0 0 {name=l90 lab=b1}
C {lab_pin.sym} -980 -270 0 0 {name=l91 lab=vbpc}
C {lab_pin.sym} -980 -300 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -150 0 0 {name=MUA1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -180 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -1020 -150 0 0 {name=l94 lab=a1}
C {lab_pin.sym} -980 -120 0 0 {name=l95 lab=ga1}
C {lab_pin.sym} -980 -150 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 0 {name=MPB1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -330 0 0 {name=l97 lab=gb1}
C {lab_pin.sym} -820 -300 0 0 {name=l98 lab=a1}
C {lab_pin.sym} -780 -270 0 0 {name=l99 lab=vbpc}
C {lab_pin.sym} -780 -300 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -150 0 0 {name=MUB1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -180 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -820 -150 0 0 {name=l102 lab=b1}
C {lab_pin.sym} -780 -120 0 0 {name=l103 lab=gb1}
C {lab_pin.sym} -780 -150 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=MPA2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 0 {name=l105 lab=ga2}
C {lab_pin.sym} -520 -300 0 0 {name=l106 lab=b2}
C {lab_pin.sym} -480 -270 0 0 {name=l107 lab=vbpc}
C {lab_pin.sym} -480 -300 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -150 0 0 {name=MUA2 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -180 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} -520 -150 0 0 {name=l110 lab=a2}
C {lab_pin.sym} -480 -120 0 0 {name=l111 lab=ga2}
C {lab_pin.sym} -480 -150 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPB2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l113 lab=gb2}
C {lab_pin.sym} -320 -300 0 0 {name=l114 lab=a2}
C {lab_pin.sym} -280 -270 0 0 {name=l115 lab=vbpc}
C {lab_pin.sym} -280 -300 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -150 0 0 {name=MUB2 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} -320 -150 0 0 {name=l118 lab=b2}
C {lab_pin.sym} -280 -120 0 0 {name=l119 lab=gb2}
C {lab_pin.sym} -280 -150 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPA3 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l121 lab=ga3}
C {lab_pin.sym} -20 -300 0 0 {name=l122 lab=b3}
C {lab_pin.sym} 20 -270 0 0 {name=l123 lab=vbpc}
C {lab_pin.sym} 20 -300 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MUA3 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l126 lab=a3}
C {lab_pin.sym} 20 -120 0 0 {name=l127 lab=ga3}
C {lab_pin.sym} 20 -150 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPB3 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l129 lab=gb3}
C {lab_pin.sym} 180 -300 0 0 {name=l130 lab=a3}
C {lab_pin.sym} 220 -270 0 0 {name=l131 lab=vbpc}
C {lab_pin.sym} 220 -300 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MUB3 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 180 -150 0 0 {name=l134 lab=b3}
C {lab_pin.sym} 220 -120 0 0 {name=l135 lab=gb3}
C {lab_pin.sym} 220 -150 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MPA4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l137 lab=ga4}
C {lab_pin.sym} 480 -300 0 0 {name=l138 lab=b4}
C {lab_pin.sym} 520 -270 0 0 {name=l139 lab=vbpc}
C {lab_pin.sym} 520 -300 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MUA4 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 480 -150 0 0 {name=l142 lab=a4}
C {lab_pin.sym} 520 -120 0 0 {name=l143 lab=ga4}
C {lab_pin.sym} 520 -150 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPB4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l145 lab=gb4}
C {lab_pin.sym} 680 -300 0 0 {name=l146 lab=a4}
C {lab_pin.sym} 720 -270 0 0 {name=l147 lab=vbpc}
C {lab_pin.sym} 720 -300 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MUB4 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 680 -150 0 0 {name=l150 lab=b4}
C {lab_pin.sym} 720 -120 0 0 {name=l151 lab=gb4}
C {lab_pin.sym} 720 -150 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPA5 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l153 lab=ga5}
C {lab_pin.sym} 980 -300 0 0 {name=l154 lab=b5}
C {lab_pin.sym} 1020 -270 0 0 {name=l155 lab=vbpc}
C {lab_pin.sym} 1020 -300 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MUA5 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 980 -150 0 0 {name=l158 lab=a5}
C {lab_pin.sym} 1020 -120 0 0 {name=l159 lab=ga5}
C {lab_pin.sym} 1020 -150 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPB5 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l161 lab=gb5}
C {lab_pin.sym} 1180 -300 0 0 {name=l162 lab=a5}
C {lab_pin.sym} 1220 -270 0 0 {name=l163 lab=vbpc}
C {lab_pin.sym} 1220 -300 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MUB5 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1180 -150 0 0 {name=l166 lab=b5}
C {lab_pin.sym} 1220 -120 0 0 {name=l167 lab=gb5}
C {lab_pin.sym} 1220 -150 0 0 {name=l168 lab=vdd}
T {group outputs, a on vbe1 while swap is low} -1400 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 200 0 0 {name=MOA1 w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 170 0 0 {name=l169 lab=nqa}
C {lab_pin.sym} -1420 200 0 0 {name=l170 lab=swap}
C {lab_pin.sym} -1380 230 0 0 {name=l171 lab=vbe1}
C {lab_pin.sym} -1380 200 0 0 {name=l172 lab=vdd}
T {pmos only, because an nmos is off at 0.77 V and 1.08 V, wide against the 1.2 kohm of the 5x group} -1330 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 200 0 0 {name=MOB2 w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 170 0 0 {name=l173 lab=nqb}
C {lab_pin.sym} -1120 200 0 0 {name=l174 lab=swap}
C {lab_pin.sym} -1080 230 0 0 {name=l175 lab=vbe2}
C {lab_pin.sym} -1080 200 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 200 0 0 {name=MOB1 w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 170 0 0 {name=l177 lab=nqb}
C {lab_pin.sym} -820 200 0 0 {name=l178 lab=swap_n}
C {lab_pin.sym} -780 230 0 0 {name=l179 lab=vbe1}
C {lab_pin.sym} -780 200 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 200 0 0 {name=MOA2 w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 170 0 0 {name=l181 lab=nqa}
C {lab_pin.sym} -520 200 0 0 {name=l182 lab=swap_n}
C {lab_pin.sym} -480 230 0 0 {name=l183 lab=vbe2}
C {lab_pin.sym} -480 200 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=MIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} -220 200 0 0 {name=l186 lab=swap}
C {lab_pin.sym} -180 230 0 0 {name=l187 lab=swap_n}
C {lab_pin.sym} -180 200 0 0 {name=l188 lab=vdd}
T {swap inverter} -130 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 350 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 320 0 0 {name=l189 lab=swap_n}
C {lab_pin.sym} -220 350 0 0 {name=l190 lab=swap}
C {lab_pin.sym} -180 380 0 0 {name=l191 lab=vss}
C {lab_pin.sym} -180 350 0 0 {name=l192 lab=vss}
T {two groups of 4 separate nx = 1 devices, because the kit draws its area mismatch per instance} -1400 500 0 0 0.25 0.25 {}
T {thermal node of each device tied to vss, because the model's own thermal node returned NaN in the cold (self-heating is about 0.04 K at these currents)} -1400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} -1400 650 0 0 {name=QA0 Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} -1380 600 0 0 {name=l193 lab=nqa}
C {lab_pin.sym} -1440 650 0 0 {name=l194 lab=nqa}
C {lab_pin.sym} -1380 700 0 0 {name=l195 lab=vss}
C {lab_pin.sym} -1350 700 0 0 {name=l196 lab=vss}
C {lab_pin.sym} -1330 650 0 0 {name=l197 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} -1200 650 0 0 {name=QA1 Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} -1180 600 0 0 {name=l198 lab=nqa}
C {lab_pin.sym} -1240 650 0 0 {name=l199 lab=nqa}
C {lab_pin.sym} -1180 700 0 0 {name=l200 lab=vss}
C {lab_pin.sym} -1150 700 0 0 {name=l201 lab=vss}
C {lab_pin.sym} -1130 650 0 0 {name=l202 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} -1000 650 0 0 {name=QA2 Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} -980 600 0 0 {name=l203 lab=nqa}
C {lab_pin.sym} -1040 650 0 0 {name=l204 lab=nqa}
C {lab_pin.sym} -980 700 0 0 {name=l205 lab=vss}
C {lab_pin.sym} -950 700 0 0 {name=l206 lab=vss}
C {lab_pin.sym} -930 650 0 0 {name=l207 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} -800 650 0 0 {name=QA3 Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} -780 600 0 0 {name=l208 lab=nqa}
C {lab_pin.sym} -840 650 0 0 {name=l209 lab=nqa}
C {lab_pin.sym} -780 700 0 0 {name=l210 lab=vss}
C {lab_pin.sym} -750 700 0 0 {name=l211 lab=vss}
C {lab_pin.sym} -730 650 0 0 {name=l212 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} -1400 850 0 0 {name=QB0 Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} -1380 800 0 0 {name=l213 lab=nqb}
C {lab_pin.sym} -1440 850 0 0 {name=l214 lab=nqb}
C {lab_pin.sym} -1380 900 0 0 {name=l215 lab=vss}
C {lab_pin.sym} -1350 900 0 0 {name=l216 lab=vss}
C {lab_pin.sym} -1330 850 0 0 {name=l217 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} -1200 850 0 0 {name=QB1 Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} -1180 800 0 0 {name=l218 lab=nqb}
C {lab_pin.sym} -1240 850 0 0 {name=l219 lab=nqb}
C {lab_pin.sym} -1180 900 0 0 {name=l220 lab=vss}
C {lab_pin.sym} -1150 900 0 0 {name=l221 lab=vss}
C {lab_pin.sym} -1130 850 0 0 {name=l222 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} -1000 850 0 0 {name=QB2 Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} -980 800 0 0 {name=l223 lab=nqb}
C {lab_pin.sym} -1040 850 0 0 {name=l224 lab=nqb}
C {lab_pin.sym} -980 900 0 0 {name=l225 lab=vss}
C {lab_pin.sym} -950 900 0 0 {name=l226 lab=vss}
C {lab_pin.sym} -930 850 0 0 {name=l227 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} -800 850 0 0 {name=QB3 Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} -780 800 0 0 {name=l228 lab=nqb}
C {lab_pin.sym} -840 850 0 0 {name=l229 lab=nqb}
C {lab_pin.sym} -780 900 0 0 {name=l230 lab=vss}
C {lab_pin.sym} -750 900 0 0 {name=l231 lab=vss}
C {lab_pin.sym} -730 850 0 0 {name=l232 lab=vss}
T {vbpc decoupling, 10 pF in four plates} -400 1000 0 0 0.25 0.25 {}
T {each step connects two cascode gates from vdd to vbpc (about 50 fC), which moved vbpc by 130 mV without it and now moves it by about 4 mV, while its mean rises by about 15 mV once the rotation runs} -400 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 1100 0 0 {name=CD0 w=40.8u l=40.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -400 1070 0 0 {name=l233 lab=vbpc}
C {lab_pin.sym} -400 1130 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -200 1100 0 0 {name=CD1 w=40.8u l=40.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -200 1070 0 0 {name=l235 lab=vbpc}
C {lab_pin.sym} -200 1130 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CD2 w=40.8u l=40.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l237 lab=vbpc}
C {lab_pin.sym} 0 1130 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=CD3 w=40.8u l=40.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l239 lab=vbpc}
C {lab_pin.sym} 200 1130 0 0 {name=l240 lab=vdd}
T {wire loads, 300 um to both integrators at about 0.1 fF/um} -1400 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -1400 1100 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -1400 1070 0 0 {name=l241 lab=vbe1}
C {lab_pin.sym} -1400 1130 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1200 1100 0 0 {name=CW2 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -1200 1070 0 0 {name=l243 lab=vbe2}
C {lab_pin.sym} -1200 1130 0 0 {name=l244 lab=vss}
T {cascode bias sink} 600 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1150 0 0 {name=MRP w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1120 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 580 1150 0 0 {name=l246 lab=vbp}
C {lab_pin.sym} 620 1180 0 0 {name=l247 lab=vnl}
C {lab_pin.sym} 620 1150 0 0 {name=l248 lab=vdd}
T {half of mp2 of bias} 670 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MRN w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l249 lab=vnl}
C {lab_pin.sym} 580 1300 0 0 {name=l250 lab=vnl}
C {lab_pin.sym} 620 1330 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l252 lab=vss}
T {as mn1 of bias} 670 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1450 0 0 {name=MKN w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1420 0 0 {name=l253 lab=vbpc}
C {lab_pin.sym} 580 1450 0 0 {name=l254 lab=vnl}
C {lab_pin.sym} 620 1480 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 620 1450 0 0 {name=l256 lab=vss}
T {draws about 1 uA from vbpc, which lowers it by 90 mV at tt through the bias cell's cascode branch, so the units keep 0.13 to 0.27 V (0.08 to 0.17 V without it) and their current hardly moves when the steering gates kick vbpc} 670 1430 0 0 0.2 0.2 {}
