v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=inn}
C {opin.sym} -400 120 0 0 {name=p5 lab=outp}
C {opin.sym} -400 150 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 180 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 210 0 0 {name=p8 lab=cmc}
C {opin.sym} -400 240 0 0 {name=p9 lab=cmref}
C {ipin.sym} -400 270 0 0 {name=p10 lab=cha}
C {ipin.sym} -400 300 0 0 {name=p11 lab=cha_n}
C {ipin.sym} -400 330 0 0 {name=p12 lab=chb}
C {ipin.sym} -400 360 0 0 {name=p13 lab=chb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPIB l=1u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {reference diode, 2 uA a finger, near vdd - 0.6 V} 45 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MPT l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 440 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 440 200 0 0 {name=l8 lab=vdd}
T {tail 16 uA, eight reference fingers} 465 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPBN l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 860 230 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 860 200 0 0 {name=l12 lab=vdd}
T {4 uA into the sink replica} 885 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNBS l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l13 lab=xs}
C {lab_pin.sym} 1240 200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1280 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l16 lab=vss}
T {sink replica, two sink fingers} 1305 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MNSC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 1660 200 0 0 {name=l18 lab=vcr}
C {lab_pin.sym} 1700 230 0 0 {name=l19 lab=xs}
C {lab_pin.sym} 1700 200 0 0 {name=l20 lab=vss}
T {holds the replica drain at the folding-node level} 1725 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNBP l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 2080 200 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 2120 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l24 lab=vss}
T {4 uA for the pmos cascode bias} 2145 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MPCT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 420 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 20 450 0 0 {name=l27 lab=yp}
C {lab_pin.sym} 20 420 0 0 {name=l28 lab=vdd}
T {sets about 0.15 V across the loads} 45 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 420 0 0 {name=MPCD l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 0 {name=l29 lab=yp}
C {lab_pin.sym} 400 420 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 440 450 0 0 {name=l31 lab=vcp}
C {lab_pin.sym} 440 420 0 0 {name=l32 lab=vdd}
T {pmos cascode diode, two cascode fingers} 465 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 420 0 0 {name=MNBR l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 0 {name=l33 lab=xr}
C {lab_pin.sym} 820 420 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 860 450 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 420 0 0 {name=l36 lab=vss}
T {4 uA for the load replica, two sink fingers} 885 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 420 0 0 {name=MNRC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 0 {name=l37 lab=cmref}
C {lab_pin.sym} 1240 420 0 0 {name=l38 lab=vcr}
C {lab_pin.sym} 1280 450 0 0 {name=l39 lab=xr}
C {lab_pin.sym} 1280 420 0 0 {name=l40 lab=vss}
T {holds the replica drain at the folding-node level} 1305 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 420 0 0 {name=MPRL l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 390 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 420 0 0 {name=l42 lab=cmref}
C {lab_pin.sym} 1700 450 0 0 {name=l43 lab=zr}
C {lab_pin.sym} 1700 420 0 0 {name=l44 lab=vdd}
T {load replica, two load fingers} 1725 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=MPRC l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l45 lab=zr}
C {lab_pin.sym} 2080 420 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 2120 450 0 0 {name=l47 lab=cmref}
C {lab_pin.sym} 2120 420 0 0 {name=l48 lab=vdd}
T {cascode replica, two cascode fingers} 2145 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPBF l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=vcr}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=vdd}
T {4 uA into the folding-node reference} 45 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MNFD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l53 lab=vcr}
C {lab_pin.sym} 400 640 0 0 {name=l54 lab=vcr}
C {lab_pin.sym} 440 670 0 0 {name=l55 lab=vrf}
C {lab_pin.sym} 440 640 0 0 {name=l56 lab=vss}
T {diode one vgs above the reference, as the replica cascodes} 465 625 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 640 0 0 {name=RF w=0.5u l=20u b=3 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l57 lab=vrf}
C {lab_pin.sym} 840 670 0 0 {name=l58 lab=vss}
T {about 42 kohm, folding nodes near 0.17 V} 885 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 640 0 0 {name=MPXAT l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1240 640 0 0 {name=l60 lab=ib}
C {lab_pin.sym} 1280 670 0 0 {name=l61 lab=xta}
C {lab_pin.sym} 1280 640 0 0 {name=l62 lab=vdd}
T {booster tail 4 uA, keeps the booster faster than the loop} 1305 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=MPXA1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l63 lab=xta}
C {lab_pin.sym} 1660 640 0 0 {name=l64 lab=xsa}
C {lab_pin.sym} 1700 670 0 0 {name=l65 lab=gxa}
C {lab_pin.sym} 1700 640 0 0 {name=l66 lab=vdd}
T {booster input on the chopped folding node} 1725 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=MPXA2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l67 lab=xta}
C {lab_pin.sym} 2080 640 0 0 {name=l68 lab=vrf}
C {lab_pin.sym} 2120 670 0 0 {name=l69 lab=xma}
C {lab_pin.sym} 2120 640 0 0 {name=l70 lab=vdd}
T {booster input on the reference} 2145 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MNXAD l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l71 lab=xma}
C {lab_pin.sym} -20 860 0 0 {name=l72 lab=xma}
C {lab_pin.sym} 20 890 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 860 0 0 {name=l74 lab=vss}
T {booster mirror, large for a small offset} 45 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 860 0 0 {name=MNXAO l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l75 lab=gxa}
C {lab_pin.sym} 400 860 0 0 {name=l76 lab=xma}
C {lab_pin.sym} 440 890 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 440 860 0 0 {name=l78 lab=vss}
T {booster mirror output, chopped to the cascode gates} 465 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 860 0 0 {name=MPXBT l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 820 860 0 0 {name=l80 lab=ib}
C {lab_pin.sym} 860 890 0 0 {name=l81 lab=xtb}
C {lab_pin.sym} 860 860 0 0 {name=l82 lab=vdd}
T {booster b tail, as a} 885 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 860 0 0 {name=MPXB1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l83 lab=xtb}
C {lab_pin.sym} 1240 860 0 0 {name=l84 lab=xsb}
C {lab_pin.sym} 1280 890 0 0 {name=l85 lab=gxb}
C {lab_pin.sym} 1280 860 0 0 {name=l86 lab=vdd}
T {booster b input, as a} 1305 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 860 0 0 {name=MPXB2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l87 lab=xtb}
C {lab_pin.sym} 1660 860 0 0 {name=l88 lab=vrf}
C {lab_pin.sym} 1700 890 0 0 {name=l89 lab=xmb}
C {lab_pin.sym} 1700 860 0 0 {name=l90 lab=vdd}
T {booster b reference input, as a} 1725 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 860 0 0 {name=MNXBD l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l91 lab=xmb}
C {lab_pin.sym} 2080 860 0 0 {name=l92 lab=xmb}
C {lab_pin.sym} 2120 890 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2120 860 0 0 {name=l94 lab=vss}
T {booster b mirror, as a} 2145 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MNXBO l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l95 lab=gxb}
C {lab_pin.sym} -20 1080 0 0 {name=l96 lab=xmb}
C {lab_pin.sym} 20 1110 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 1080 0 0 {name=l98 lab=vss}
T {booster b output, as a} 45 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1080 0 0 {name=MNIA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1050 0 0 {name=l99 lab=inp}
C {lab_pin.sym} 400 1080 0 0 {name=l100 lab=cha}
C {lab_pin.sym} 440 1110 0 0 {name=l101 lab=ga}
C {lab_pin.sym} 440 1080 0 0 {name=l102 lab=vss}
T {input chopper at vcmi, small gate load} 465 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1080 0 0 {name=MNIA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 0 {name=l103 lab=inn}
C {lab_pin.sym} 820 1080 0 0 {name=l104 lab=cha}
C {lab_pin.sym} 860 1110 0 0 {name=l105 lab=gb}
C {lab_pin.sym} 860 1080 0 0 {name=l106 lab=vss}
T {input chopper at vcmi, small gate load} 885 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1080 0 0 {name=MNIB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 0 {name=l107 lab=inp}
C {lab_pin.sym} 1240 1080 0 0 {name=l108 lab=chb}
C {lab_pin.sym} 1280 1110 0 0 {name=l109 lab=gb}
C {lab_pin.sym} 1280 1080 0 0 {name=l110 lab=vss}
T {input chopper at vcmi, small gate load} 1305 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1080 0 0 {name=MNIB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1050 0 0 {name=l111 lab=inn}
C {lab_pin.sym} 1660 1080 0 0 {name=l112 lab=chb}
C {lab_pin.sym} 1700 1110 0 0 {name=l113 lab=ga}
C {lab_pin.sym} 1700 1080 0 0 {name=l114 lab=vss}
T {input chopper at vcmi, small gate load} 1725 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1080 0 0 {name=MPA l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1050 0 0 {name=l115 lab=tail}
C {lab_pin.sym} 2080 1080 0 0 {name=l116 lab=ga}
C {lab_pin.sym} 2120 1110 0 0 {name=l117 lab=sa}
C {lab_pin.sym} 2120 1080 0 0 {name=l118 lab=tail}
T {input half a, 8 uA near weak inversion, bulk on tail for headroom} 2145 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPB l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l119 lab=tail}
C {lab_pin.sym} -20 1300 0 0 {name=l120 lab=gb}
C {lab_pin.sym} 20 1330 0 0 {name=l121 lab=sb}
C {lab_pin.sym} 20 1300 0 0 {name=l122 lab=tail}
T {input half b, as half a} 45 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=MNSA l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l123 lab=sa}
C {lab_pin.sym} 400 1300 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 440 1330 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 440 1300 0 0 {name=l126 lab=vss}
T {sink a, 16 uA in eight fingers, wide for a low vdsat below the folding node} 465 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MNSB l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l127 lab=sb}
C {lab_pin.sym} 820 1300 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 860 1330 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 860 1300 0 0 {name=l130 lab=vss}
T {sink b, as sink a} 885 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=MNFA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l131 lab=sa}
C {lab_pin.sym} 1240 1300 0 0 {name=l132 lab=cha}
C {lab_pin.sym} 1280 1330 0 0 {name=l133 lab=fa}
C {lab_pin.sym} 1280 1300 0 0 {name=l134 lab=vss}
T {folding chopper, a few mV drop} 1305 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MNFA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l135 lab=sb}
C {lab_pin.sym} 1660 1300 0 0 {name=l136 lab=cha}
C {lab_pin.sym} 1700 1330 0 0 {name=l137 lab=fb}
C {lab_pin.sym} 1700 1300 0 0 {name=l138 lab=vss}
T {folding chopper, a few mV drop} 1725 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MNFB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l139 lab=sa}
C {lab_pin.sym} 2080 1300 0 0 {name=l140 lab=chb}
C {lab_pin.sym} 2120 1330 0 0 {name=l141 lab=fb}
C {lab_pin.sym} 2120 1300 0 0 {name=l142 lab=vss}
T {folding chopper, a few mV drop} 2145 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MNFB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 0 {name=l143 lab=sb}
C {lab_pin.sym} -20 1520 0 0 {name=l144 lab=chb}
C {lab_pin.sym} 20 1550 0 0 {name=l145 lab=fa}
C {lab_pin.sym} 20 1520 0 0 {name=l146 lab=vss}
T {folding chopper, a few mV drop} 45 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1520 0 0 {name=MNCA l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1490 0 0 {name=l147 lab=outn}
C {lab_pin.sym} 400 1520 0 0 {name=l148 lab=gca}
C {lab_pin.sym} 440 1550 0 0 {name=l149 lab=fa}
C {lab_pin.sym} 440 1520 0 0 {name=l150 lab=vss}
T {boosted nmos cascode, short enough for a fast folding pole} 465 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1520 0 0 {name=MNCB l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1490 0 0 {name=l151 lab=outp}
C {lab_pin.sym} 820 1520 0 0 {name=l152 lab=gcb}
C {lab_pin.sym} 860 1550 0 0 {name=l153 lab=fb}
C {lab_pin.sym} 860 1520 0 0 {name=l154 lab=vss}
T {boosted nmos cascode, as a} 885 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1520 0 0 {name=MPCA l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1490 0 0 {name=l155 lab=ca}
C {lab_pin.sym} 1240 1520 0 0 {name=l156 lab=vcp}
C {lab_pin.sym} 1280 1550 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 1280 1520 0 0 {name=l158 lab=vdd}
T {pmos cascode, four 2 uA fingers for a low vdsat} 1305 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1520 0 0 {name=MPCB l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1490 0 0 {name=l159 lab=cb}
C {lab_pin.sym} 1660 1520 0 0 {name=l160 lab=vcp}
C {lab_pin.sym} 1700 1550 0 0 {name=l161 lab=outp}
C {lab_pin.sym} 1700 1520 0 0 {name=l162 lab=vdd}
T {pmos cascode, as a} 1725 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1520 0 0 {name=MPLA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1490 0 0 {name=l163 lab=ca}
C {lab_pin.sym} 2080 1520 0 0 {name=l164 lab=cha_n}
C {lab_pin.sym} 2120 1550 0 0 {name=l165 lab=pa}
C {lab_pin.sym} 2120 1520 0 0 {name=l166 lab=vdd}
T {load chopper, a few mV drop} 2145 1505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1740 0 0 {name=MPLA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 0 {name=l167 lab=cb}
C {lab_pin.sym} -20 1740 0 0 {name=l168 lab=cha_n}
C {lab_pin.sym} 20 1770 0 0 {name=l169 lab=pb}
C {lab_pin.sym} 20 1740 0 0 {name=l170 lab=vdd}
T {load chopper, a few mV drop} 45 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1740 0 0 {name=MPLB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1710 0 0 {name=l171 lab=cb}
C {lab_pin.sym} 400 1740 0 0 {name=l172 lab=chb_n}
C {lab_pin.sym} 440 1770 0 0 {name=l173 lab=pa}
C {lab_pin.sym} 440 1740 0 0 {name=l174 lab=vdd}
T {load chopper, a few mV drop} 465 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1740 0 0 {name=MPLB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1710 0 0 {name=l175 lab=ca}
C {lab_pin.sym} 820 1740 0 0 {name=l176 lab=chb_n}
C {lab_pin.sym} 860 1770 0 0 {name=l177 lab=pb}
C {lab_pin.sym} 860 1740 0 0 {name=l178 lab=vdd}
T {load chopper, a few mV drop} 885 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1740 0 0 {name=MPLA l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1710 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1240 1740 0 0 {name=l180 lab=cmc}
C {lab_pin.sym} 1280 1770 0 0 {name=l181 lab=pa}
C {lab_pin.sym} 1280 1740 0 0 {name=l182 lab=vdd}
T {load a, 8 uA in four fingers, long against the cascodes' offset, gate on cmc} 1305 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1740 0 0 {name=MPLB l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1710 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1660 1740 0 0 {name=l184 lab=cmc}
C {lab_pin.sym} 1700 1770 0 0 {name=l185 lab=pb}
C {lab_pin.sym} 1700 1740 0 0 {name=l186 lab=vdd}
T {load b, as load a} 1725 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNXSA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l209 lab=fa}
C {lab_pin.sym} -20 2400 0 0 {name=l210 lab=cha}
C {lab_pin.sym} 20 2430 0 0 {name=l211 lab=xsa}
C {lab_pin.sym} 20 2400 0 0 {name=l212 lab=vss}
T {booster sense chopper at the folding node, a few fF} 45 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2400 0 0 {name=MNXSA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 0 {name=l213 lab=fb}
C {lab_pin.sym} 400 2400 0 0 {name=l214 lab=chb}
C {lab_pin.sym} 440 2430 0 0 {name=l215 lab=xsa}
C {lab_pin.sym} 440 2400 0 0 {name=l216 lab=vss}
T {booster sense chopper, as the first} 465 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=MNXSB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 0 {name=l217 lab=fb}
C {lab_pin.sym} 820 2400 0 0 {name=l218 lab=cha}
C {lab_pin.sym} 860 2430 0 0 {name=l219 lab=xsb}
C {lab_pin.sym} 860 2400 0 0 {name=l220 lab=vss}
T {booster sense chopper, as the first} 885 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2400 0 0 {name=MNXSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 0 {name=l221 lab=fa}
C {lab_pin.sym} 1240 2400 0 0 {name=l222 lab=chb}
C {lab_pin.sym} 1280 2430 0 0 {name=l223 lab=xsb}
C {lab_pin.sym} 1280 2400 0 0 {name=l224 lab=vss}
T {booster sense chopper, as the first} 1305 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2400 0 0 {name=MNXOA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 0 {name=l225 lab=gxa}
C {lab_pin.sym} 1660 2400 0 0 {name=l226 lab=cha}
C {lab_pin.sym} 1700 2430 0 0 {name=l227 lab=gca}
C {lab_pin.sym} 1700 2400 0 0 {name=l228 lab=vss}
T {booster output chopper near 0.5 V, wide for a fast booster loop} 1725 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=MNXOA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 0 {name=l229 lab=gxa}
C {lab_pin.sym} 2080 2400 0 0 {name=l230 lab=chb}
C {lab_pin.sym} 2120 2430 0 0 {name=l231 lab=gcb}
C {lab_pin.sym} 2120 2400 0 0 {name=l232 lab=vss}
T {booster output chopper, as the first} 2145 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=MNXOB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 0 {name=l233 lab=gxb}
C {lab_pin.sym} -20 2620 0 0 {name=l234 lab=cha}
C {lab_pin.sym} 20 2650 0 0 {name=l235 lab=gcb}
C {lab_pin.sym} 20 2620 0 0 {name=l236 lab=vss}
T {booster output chopper, as the first} 45 2605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2620 0 0 {name=MNXOB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2590 0 0 {name=l237 lab=gxb}
C {lab_pin.sym} 400 2620 0 0 {name=l238 lab=chb}
C {lab_pin.sym} 440 2650 0 0 {name=l239 lab=gca}
C {lab_pin.sym} 440 2620 0 0 {name=l240 lab=vss}
T {booster output chopper, as the first} 465 2605 0 0 0.2 0.2 {}
