v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vcmo}
C {ipin.sym} -400 150 0 0 {name=p6 lab=cmref}
C {opin.sym} -400 180 0 0 {name=p7 lab=cmc}
C {ipin.sym} -400 210 0 0 {name=p8 lab=q1}
C {ipin.sym} -400 240 0 0 {name=p9 lab=q1_n}
C {ipin.sym} -400 270 0 0 {name=p10 lab=q2}
C {ipin.sym} -400 300 0 0 {name=p11 lab=q2_n}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CSP1 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=cmc}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=outp}
T {sense unit Cu2, two a side against the load gates} 45 185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=CSP2 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l3 lab=cmc}
C {lab_pin.sym} 420 230 0 0 {name=l4 lab=outp}
T {sense unit Cu2, two a side against the load gates} 465 185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=CSN1 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l5 lab=cmc}
C {lab_pin.sym} 840 230 0 0 {name=l6 lab=outn}
T {sense unit Cu2, two a side against the load gates} 885 185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 200 0 0 {name=CSN2 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l7 lab=cmc}
C {lab_pin.sym} 1260 230 0 0 {name=l8 lab=outn}
T {sense unit Cu2, two a side against the load gates} 1305 185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 200 0 0 {name=CRP model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 170 0 0 {name=l9 lab=rtp}
C {lab_pin.sym} 1680 230 0 0 {name=l10 lab=rbp}
T {refresh unit, Cu2, half the sense capacitance} 1725 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l11 lab=rtp}
C {lab_pin.sym} 2080 200 0 0 {name=l12 lab=q1}
C {lab_pin.sym} 2120 230 0 0 {name=l13 lab=cmc}
C {lab_pin.sym} 2120 200 0 0 {name=l14 lab=vss}
T {tgate near mid-supply, minimum size for low injection} 2145 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MPTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l15 lab=rtp}
C {lab_pin.sym} -20 420 0 0 {name=l16 lab=q1_n}
C {lab_pin.sym} 20 450 0 0 {name=l17 lab=cmc}
C {lab_pin.sym} 20 420 0 0 {name=l18 lab=vdd}
T {tgate pmos, as the nmos} 45 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=MNBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 0 {name=l19 lab=rbp}
C {lab_pin.sym} 400 420 0 0 {name=l20 lab=q1}
C {lab_pin.sym} 440 450 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 440 420 0 0 {name=l22 lab=vss}
T {tgate near mid-supply} 465 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 420 0 0 {name=MPBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 0 {name=l23 lab=rbp}
C {lab_pin.sym} 820 420 0 0 {name=l24 lab=q1_n}
C {lab_pin.sym} 860 450 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 860 420 0 0 {name=l26 lab=vdd}
T {tgate pmos, as the nmos} 885 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 420 0 0 {name=MNTP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 0 {name=l27 lab=rtp}
C {lab_pin.sym} 1240 420 0 0 {name=l28 lab=q2}
C {lab_pin.sym} 1280 450 0 0 {name=l29 lab=cmref}
C {lab_pin.sym} 1280 420 0 0 {name=l30 lab=vss}
T {tgate near mid-supply} 1305 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 420 0 0 {name=MPTP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 390 0 0 {name=l31 lab=rtp}
C {lab_pin.sym} 1660 420 0 0 {name=l32 lab=q2_n}
C {lab_pin.sym} 1700 450 0 0 {name=l33 lab=cmref}
C {lab_pin.sym} 1700 420 0 0 {name=l34 lab=vdd}
T {tgate pmos, as the nmos} 1725 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=MNBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l35 lab=rbp}
C {lab_pin.sym} 2080 420 0 0 {name=l36 lab=q2}
C {lab_pin.sym} 2120 450 0 0 {name=l37 lab=vcmo}
C {lab_pin.sym} 2120 420 0 0 {name=l38 lab=vss}
T {tgate near mid-supply} 2145 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l39 lab=rbp}
C {lab_pin.sym} -20 640 0 0 {name=l40 lab=q2_n}
C {lab_pin.sym} 20 670 0 0 {name=l41 lab=vcmo}
C {lab_pin.sym} 20 640 0 0 {name=l42 lab=vdd}
T {tgate pmos, as the nmos} 45 625 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 640 0 0 {name=CRN model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 610 0 0 {name=l47 lab=rtn}
C {lab_pin.sym} 1260 670 0 0 {name=l48 lab=rbn}
T {refresh unit, Cu2, half the sense capacitance} 1305 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MNTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l49 lab=rtn}
C {lab_pin.sym} 1660 640 0 0 {name=l50 lab=q1}
C {lab_pin.sym} 1700 670 0 0 {name=l51 lab=cmc}
C {lab_pin.sym} 1700 640 0 0 {name=l52 lab=vss}
T {tgate near mid-supply, minimum size for low injection} 1725 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=MPTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l53 lab=rtn}
C {lab_pin.sym} 2080 640 0 0 {name=l54 lab=q1_n}
C {lab_pin.sym} 2120 670 0 0 {name=l55 lab=cmc}
C {lab_pin.sym} 2120 640 0 0 {name=l56 lab=vdd}
T {tgate pmos, as the nmos} 2145 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MNBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l57 lab=rbn}
C {lab_pin.sym} -20 860 0 0 {name=l58 lab=q1}
C {lab_pin.sym} 20 890 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 20 860 0 0 {name=l60 lab=vss}
T {tgate near mid-supply} 45 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 860 0 0 {name=MPBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l61 lab=rbn}
C {lab_pin.sym} 400 860 0 0 {name=l62 lab=q1_n}
C {lab_pin.sym} 440 890 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 440 860 0 0 {name=l64 lab=vdd}
T {tgate pmos, as the nmos} 465 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 860 0 0 {name=MNTN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l65 lab=rtn}
C {lab_pin.sym} 820 860 0 0 {name=l66 lab=q2}
C {lab_pin.sym} 860 890 0 0 {name=l67 lab=cmref}
C {lab_pin.sym} 860 860 0 0 {name=l68 lab=vss}
T {tgate near mid-supply} 885 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 860 0 0 {name=MPTN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l69 lab=rtn}
C {lab_pin.sym} 1240 860 0 0 {name=l70 lab=q2_n}
C {lab_pin.sym} 1280 890 0 0 {name=l71 lab=cmref}
C {lab_pin.sym} 1280 860 0 0 {name=l72 lab=vdd}
T {tgate pmos, as the nmos} 1305 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 860 0 0 {name=MNBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l73 lab=rbn}
C {lab_pin.sym} 1660 860 0 0 {name=l74 lab=q2}
C {lab_pin.sym} 1700 890 0 0 {name=l75 lab=vcmo}
C {lab_pin.sym} 1700 860 0 0 {name=l76 lab=vss}
T {tgate near mid-supply} 1725 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 860 0 0 {name=MPBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l77 lab=rbn}
C {lab_pin.sym} 2080 860 0 0 {name=l78 lab=q2_n}
C {lab_pin.sym} 2120 890 0 0 {name=l79 lab=vcmo}
C {lab_pin.sym} 2120 860 0 0 {name=l80 lab=vdd}
T {tgate pmos, as the nmos} 2145 845 0 0 0.2 0.2 {}

