v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -800 0 0 {name=p_bsp lab=bsp}
C {iopin.sym} -1000 -770 0 0 {name=p_bsn lab=bsn}
C {iopin.sym} -1000 -740 0 0 {name=p_bdp lab=bdp}
C {iopin.sym} -1000 -710 0 0 {name=p_bdn lab=bdn}
C {iopin.sym} -1000 -680 0 0 {name=p_bop lab=bop}
C {iopin.sym} -1000 -650 0 0 {name=p_bon lab=bon}
C {iopin.sym} -1000 -620 0 0 {name=p_tp lab=tp}
C {iopin.sym} -1000 -590 0 0 {name=p_tn lab=tn}
C {iopin.sym} -1000 -560 0 0 {name=p_vgp lab=vgp}
C {iopin.sym} -1000 -530 0 0 {name=p_vgn lab=vgn}
C {iopin.sym} -1000 -500 0 0 {name=p_outp lab=outp}
C {iopin.sym} -1000 -470 0 0 {name=p_outn lab=outn}
C {iopin.sym} -1000 -440 0 0 {name=p_vss lab=vss}
T {units of 3.5 x 3.5 um, bottom plate c1 on the driven side} -700 -1000 0 0 0.25 0.25 {}
T {cs_p, vbe sampling} -700 -890 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -700 -800 0 0 {name=CSP0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 -830 0 0 {name=l1 lab=tp}
C {lab_pin.sym} -700 -770 0 0 {name=l2 lab=bsp}
T {cd_p, dvbe sampling} -700 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -700 -600 0 0 {name=CDP0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 -630 0 0 {name=l3 lab=tp}
C {lab_pin.sym} -700 -570 0 0 {name=l4 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} -580 -600 0 0 {name=CDP1 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -580 -630 0 0 {name=l5 lab=tp}
C {lab_pin.sym} -580 -570 0 0 {name=l6 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} -460 -600 0 0 {name=CDP2 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -460 -630 0 0 {name=l7 lab=tp}
C {lab_pin.sym} -460 -570 0 0 {name=l8 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} -340 -600 0 0 {name=CDP3 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -340 -630 0 0 {name=l9 lab=tp}
C {lab_pin.sym} -340 -570 0 0 {name=l10 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} -220 -600 0 0 {name=CDP4 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -220 -630 0 0 {name=l11 lab=tp}
C {lab_pin.sym} -220 -570 0 0 {name=l12 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} -100 -600 0 0 {name=CDP5 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -100 -630 0 0 {name=l13 lab=tp}
C {lab_pin.sym} -100 -570 0 0 {name=l14 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} 20 -600 0 0 {name=CDP6 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l15 lab=tp}
C {lab_pin.sym} 20 -570 0 0 {name=l16 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} 140 -600 0 0 {name=CDP7 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 140 -630 0 0 {name=l17 lab=tp}
C {lab_pin.sym} 140 -570 0 0 {name=l18 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} 260 -600 0 0 {name=CDP8 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 -630 0 0 {name=l19 lab=tp}
C {lab_pin.sym} 260 -570 0 0 {name=l20 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} 380 -600 0 0 {name=CDP9 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 380 -630 0 0 {name=l21 lab=tp}
C {lab_pin.sym} 380 -570 0 0 {name=l22 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} 500 -600 0 0 {name=CDP10 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 -630 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 500 -570 0 0 {name=l24 lab=bdp}
C {sg13g2_pr/cap_cmim.sym} 620 -600 0 0 {name=CDP11 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l25 lab=tp}
C {lab_pin.sym} 620 -570 0 0 {name=l26 lab=bdp}
T {ci_p, integration} -700 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -700 -400 0 0 {name=CIP0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 -430 0 0 {name=l27 lab=vgp}
C {lab_pin.sym} -700 -370 0 0 {name=l28 lab=outn}
C {sg13g2_pr/cap_cmim.sym} -580 -400 0 0 {name=CIP1 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l29 lab=vgp}
C {lab_pin.sym} -580 -370 0 0 {name=l30 lab=outn}
C {sg13g2_pr/cap_cmim.sym} -460 -400 0 0 {name=CIP2 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -460 -430 0 0 {name=l31 lab=vgp}
C {lab_pin.sym} -460 -370 0 0 {name=l32 lab=outn}
C {sg13g2_pr/cap_cmim.sym} -340 -400 0 0 {name=CIP3 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -340 -430 0 0 {name=l33 lab=vgp}
C {lab_pin.sym} -340 -370 0 0 {name=l34 lab=outn}
C {sg13g2_pr/cap_cmim.sym} -220 -400 0 0 {name=CIP4 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -220 -430 0 0 {name=l35 lab=vgp}
C {lab_pin.sym} -220 -370 0 0 {name=l36 lab=outn}
T {co_p, integrator 1 output sampling} -700 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -700 -200 0 0 {name=COP0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 -230 0 0 {name=l37 lab=tp}
C {lab_pin.sym} -700 -170 0 0 {name=l38 lab=bop}
C {sg13g2_pr/cap_cmim.sym} -580 -200 0 0 {name=COP1 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -580 -230 0 0 {name=l39 lab=tp}
C {lab_pin.sym} -580 -170 0 0 {name=l40 lab=bop}
T {cs_n, vbe sampling} -700 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -700 0 0 0 {name=CSN0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 -30 0 0 {name=l41 lab=tn}
C {lab_pin.sym} -700 30 0 0 {name=l42 lab=bsn}
T {cd_n, dvbe sampling} -700 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -700 200 0 0 {name=CDN0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 170 0 0 {name=l43 lab=tn}
C {lab_pin.sym} -700 230 0 0 {name=l44 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} -580 200 0 0 {name=CDN1 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -580 170 0 0 {name=l45 lab=tn}
C {lab_pin.sym} -580 230 0 0 {name=l46 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} -460 200 0 0 {name=CDN2 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -460 170 0 0 {name=l47 lab=tn}
C {lab_pin.sym} -460 230 0 0 {name=l48 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} -340 200 0 0 {name=CDN3 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -340 170 0 0 {name=l49 lab=tn}
C {lab_pin.sym} -340 230 0 0 {name=l50 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} -220 200 0 0 {name=CDN4 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -220 170 0 0 {name=l51 lab=tn}
C {lab_pin.sym} -220 230 0 0 {name=l52 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} -100 200 0 0 {name=CDN5 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -100 170 0 0 {name=l53 lab=tn}
C {lab_pin.sym} -100 230 0 0 {name=l54 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} 20 200 0 0 {name=CDN6 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l55 lab=tn}
C {lab_pin.sym} 20 230 0 0 {name=l56 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} 140 200 0 0 {name=CDN7 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 140 170 0 0 {name=l57 lab=tn}
C {lab_pin.sym} 140 230 0 0 {name=l58 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=CDN8 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l59 lab=tn}
C {lab_pin.sym} 260 230 0 0 {name=l60 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} 380 200 0 0 {name=CDN9 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l61 lab=tn}
C {lab_pin.sym} 380 230 0 0 {name=l62 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CDN10 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l63 lab=tn}
C {lab_pin.sym} 500 230 0 0 {name=l64 lab=bdn}
C {sg13g2_pr/cap_cmim.sym} 620 200 0 0 {name=CDN11 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l65 lab=tn}
C {lab_pin.sym} 620 230 0 0 {name=l66 lab=bdn}
T {ci_n, integration} -700 310 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -700 400 0 0 {name=CIN0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 370 0 0 {name=l67 lab=vgn}
C {lab_pin.sym} -700 430 0 0 {name=l68 lab=outp}
C {sg13g2_pr/cap_cmim.sym} -580 400 0 0 {name=CIN1 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l69 lab=vgn}
C {lab_pin.sym} -580 430 0 0 {name=l70 lab=outp}
C {sg13g2_pr/cap_cmim.sym} -460 400 0 0 {name=CIN2 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -460 370 0 0 {name=l71 lab=vgn}
C {lab_pin.sym} -460 430 0 0 {name=l72 lab=outp}
C {sg13g2_pr/cap_cmim.sym} -340 400 0 0 {name=CIN3 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -340 370 0 0 {name=l73 lab=vgn}
C {lab_pin.sym} -340 430 0 0 {name=l74 lab=outp}
C {sg13g2_pr/cap_cmim.sym} -220 400 0 0 {name=CIN4 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -220 370 0 0 {name=l75 lab=vgn}
C {lab_pin.sym} -220 430 0 0 {name=l76 lab=outp}
T {co_n, integrator 1 output sampling} -700 510 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -700 600 0 0 {name=CON0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 570 0 0 {name=l77 lab=tn}
C {lab_pin.sym} -700 630 0 0 {name=l78 lab=bon}
C {sg13g2_pr/cap_cmim.sym} -580 600 0 0 {name=CON1 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -580 570 0 0 {name=l79 lab=tn}
C {lab_pin.sym} -580 630 0 0 {name=l80 lab=bon}
T {dummies, 5 x 8 core with a ring of 30 in layout, of which cl_p and cl_n are four} -700 710 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -700 800 0 0 {name=CX0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 770 0 0 {name=l81 lab=vss}
C {lab_pin.sym} -700 830 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -580 800 0 0 {name=CX1 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -580 770 0 0 {name=l83 lab=vss}
C {lab_pin.sym} -580 830 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -460 800 0 0 {name=CX2 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -460 770 0 0 {name=l85 lab=vss}
C {lab_pin.sym} -460 830 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -340 800 0 0 {name=CX3 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -340 770 0 0 {name=l87 lab=vss}
C {lab_pin.sym} -340 830 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -220 800 0 0 {name=CX4 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -220 770 0 0 {name=l89 lab=vss}
C {lab_pin.sym} -220 830 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 800 0 0 {name=CX5 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -100 770 0 0 {name=l91 lab=vss}
C {lab_pin.sym} -100 830 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 800 0 0 {name=CX6 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 830 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 800 0 0 {name=CX7 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 140 770 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 140 830 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=CX8 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 260 830 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 380 800 0 0 {name=CX9 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 380 830 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=CX10 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 500 830 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 800 0 0 {name=CX11 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 830 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 740 800 0 0 {name=CX12 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 740 830 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 800 0 0 {name=CX13 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 860 830 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -700 1000 0 0 {name=CX14 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 970 0 0 {name=l109 lab=vss}
C {lab_pin.sym} -700 1030 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -580 1000 0 0 {name=CX15 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -580 970 0 0 {name=l111 lab=vss}
C {lab_pin.sym} -580 1030 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -460 1000 0 0 {name=CX16 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -460 970 0 0 {name=l113 lab=vss}
C {lab_pin.sym} -460 1030 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -340 1000 0 0 {name=CX17 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -340 970 0 0 {name=l115 lab=vss}
C {lab_pin.sym} -340 1030 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -220 1000 0 0 {name=CX18 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -220 970 0 0 {name=l117 lab=vss}
C {lab_pin.sym} -220 1030 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 1000 0 0 {name=CX19 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -100 970 0 0 {name=l119 lab=vss}
C {lab_pin.sym} -100 1030 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 1000 0 0 {name=CX20 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 20 1030 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 1000 0 0 {name=CX21 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 140 970 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 140 1030 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=CX22 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 260 1030 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 380 1000 0 0 {name=CX23 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 380 970 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 380 1030 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=CX24 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 500 1030 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 1000 0 0 {name=CX25 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 620 1030 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 740 1000 0 0 {name=CLP0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 740 1030 0 0 {name=l134 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 860 1000 0 0 {name=CLN0 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 860 1030 0 0 {name=l136 lab=outn}
C {sg13g2_pr/cap_cmim.sym} -700 1200 0 0 {name=CLP1 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -700 1170 0 0 {name=l137 lab=vss}
C {lab_pin.sym} -700 1230 0 0 {name=l138 lab=outp}
C {sg13g2_pr/cap_cmim.sym} -580 1200 0 0 {name=CLN1 w=3.5u l=3.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -580 1170 0 0 {name=l139 lab=vss}
C {lab_pin.sym} -580 1230 0 0 {name=l140 lab=outn}
T {cl_p, cl_n: two units a side on the outputs keep ota2's phase margin in phi1 above 60 deg with the drawn ota} -440 1185 0 0 0.2 0.2 {}
T {plate parasitics} -700 1410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -700 1500 0 0 {name=CP0 C=5.7f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -700 1470 0 0 {name=l141 lab=bsp}
C {lab_pin.sym} -700 1530 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -580 1500 0 0 {name=CP1 C=6.8f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -580 1470 0 0 {name=l143 lab=tp}
C {lab_pin.sym} -580 1530 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -460 1500 0 0 {name=CP2 C=13.4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -460 1470 0 0 {name=l145 lab=bdp}
C {lab_pin.sym} -460 1530 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 1500 0 0 {name=CP3 C=9.9f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -340 1470 0 0 {name=l147 lab=outn}
C {lab_pin.sym} -340 1530 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -220 1500 0 0 {name=CP4 C=4.2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -220 1470 0 0 {name=l149 lab=vgp}
C {lab_pin.sym} -220 1530 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 1500 0 0 {name=CP5 C=6.4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -100 1470 0 0 {name=l151 lab=bop}
C {lab_pin.sym} -100 1530 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 20 1500 0 0 {name=CP6 C=5.7f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l153 lab=bsn}
C {lab_pin.sym} 20 1530 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 140 1500 0 0 {name=CP7 C=6.8f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 140 1470 0 0 {name=l155 lab=tn}
C {lab_pin.sym} 140 1530 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1500 0 0 {name=CP8 C=13.4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 260 1470 0 0 {name=l157 lab=bdn}
C {lab_pin.sym} 260 1530 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 1500 0 0 {name=CP9 C=9.9f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 380 1470 0 0 {name=l159 lab=outp}
C {lab_pin.sym} 380 1530 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=CP10 C=4.2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 1470 0 0 {name=l161 lab=vgn}
C {lab_pin.sym} 500 1530 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1500 0 0 {name=CP11 C=6.4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l163 lab=bon}
C {lab_pin.sym} 620 1530 0 0 {name=l164 lab=vss}
T {bottom plate 0.7 fF a unit (metal5 plate to substrate, 7.1 aF/um2 and 27.5 aF/um fringe in the kit extraction rules) and 5 fF of metal2 route} -700 1570 0 0 0.2 0.2 {}
T {top plate 0.25 fF a unit (topmetal1 strap, mostly shielded by the bottom plate) and 3 fF of route} -700 1600 0 0 0.2 0.2 {}
