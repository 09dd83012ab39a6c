v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -800 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1900 -770 0 0 {name=p_vss lab=vss}
C {iopin.sym} -1900 -740 0 0 {name=p_ibo1 lab=ibo1}
C {iopin.sym} -1900 -710 0 0 {name=p_ibo2 lab=ibo2}
C {opin.sym} -1900 -680 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -1900 -650 0 0 {name=p_vbpc lab=vbpc}
C {opin.sym} -1900 -620 0 0 {name=p_vcmi lab=vcmi}
C {opin.sym} -1900 -590 0 0 {name=p_vcmo1 lab=vcmo1}
C {opin.sym} -1900 -560 0 0 {name=p_vcmo2 lab=vcmo2}
T {beta multiplier} -1400 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -700 0 0 {name=MP1 w=8u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -730 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1420 -700 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -1380 -670 0 0 {name=l3 lab=vn}
C {lab_pin.sym} -1380 -700 0 0 {name=l4 lab=vdd}
T {same size as mp2, long l against vdd} -1330 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -500 0 0 {name=MP2 w=8u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -530 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -1420 -500 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} -1380 -470 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} -1380 -500 0 0 {name=l8 lab=vdd}
T {diode, 2 uA, sets frontend unit density} -1330 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -300 0 0 {name=MN1 w=1u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -330 0 0 {name=l9 lab=vn}
C {lab_pin.sym} -1420 -300 0 0 {name=l10 lab=vn}
C {lab_pin.sym} -1380 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -1380 -300 0 0 {name=l12 lab=vss}
T {strong inversion, vn near 0.45 V} -1330 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -100 0 0 {name=MN2 w=4u l=4u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -130 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} -1420 -100 0 0 {name=l14 lab=vn}
C {lab_pin.sym} -1380 -70 0 0 {name=l15 lab=vr}
C {lab_pin.sym} -1380 -100 0 0 {name=l16 lab=vss}
T {k = 4, four fingers each the size of mn1} -1330 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1400 100 0 0 {name=R1 w=0.5u l=120u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} -1400 70 0 0 {name=l17 lab=vr}
C {lab_pin.sym} -1400 130 0 0 {name=l18 lab=vss}
T {about 62 kohm for 2 uA at tt} -1330 80 0 0 0.2 0.2 {}
T {start-up} -400 -1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1300 0 0 {name=MS2 w=0.15u l=60u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -1330 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} -420 -1300 0 0 {name=l110 lab=vss}
C {lab_pin.sym} -380 -1270 0 0 {name=l111 lab=su}
C {lab_pin.sym} -380 -1300 0 0 {name=l112 lab=vdd}
T {pull-up of 45 to 110 nA, long so it costs under 1 % of the bias supply current} -330 -1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -1000 0 0 {name=MS3 w=0.15u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -1030 0 0 {name=l113 lab=su}
C {lab_pin.sym} -420 -1000 0 0 {name=l114 lab=vn}
C {lab_pin.sym} -380 -970 0 0 {name=l115 lab=vss}
C {lab_pin.sym} -380 -1000 0 0 {name=l116 lab=vss}
T {narrow copy of mn1, so su falls only once the core carries 15 to 75 % of its final current} -330 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -700 0 0 {name=MS1 w=2u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -730 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} -420 -700 0 0 {name=l20 lab=su}
C {lab_pin.sym} -380 -670 0 0 {name=l21 lab=vn}
C {lab_pin.sym} -380 -700 0 0 {name=l22 lab=vss}
T {pulls vbp down and vn up with the full supply on its gate while the core is off; once it runs, su sits about 0.4 V below vn} -330 -720 0 0 0.2 0.2 {}
T {ota bias outputs} -400 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -400 0 0 {name=MO1 w=5u l=4u ng=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l23 lab=ibo1}
C {lab_pin.sym} -420 -400 0 0 {name=l24 lab=vn}
C {lab_pin.sym} -380 -370 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -380 -400 0 0 {name=l26 lab=vss}
T {5 x mn1 for 10 uA} -330 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MO2 w=4u l=4u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l27 lab=ibo2}
C {lab_pin.sym} -420 -200 0 0 {name=l28 lab=vn}
C {lab_pin.sym} -380 -170 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -380 -200 0 0 {name=l30 lab=vss}
T {4 x mn1 for 8 uA: ota2 needs less bandwidth, and the lower overdrive keeps its gain at the low end of its swing at ss, 1.08 V, 110 C} -330 -220 0 0 0.2 0.2 {}
T {frontend cascode bias} -400 0 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=RC w=0.5u l=120u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} -400 70 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -400 130 0 0 {name=l32 lab=vcs}
T {copy of r1, so the unit sources keep a drop of i r1 (0.08 to 0.18 V)} -330 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MPC w=8u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l33 lab=vcs}
C {lab_pin.sym} -420 300 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} -380 330 0 0 {name=l35 lab=vbpc}
C {lab_pin.sym} -380 300 0 0 {name=l36 lab=vdd}
T {frontend cascode density at 2 uA} -330 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=MNC w=1u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 0 {name=l37 lab=vbpc}
C {lab_pin.sym} -420 500 0 0 {name=l38 lab=vn}
C {lab_pin.sym} -380 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -380 500 0 0 {name=l40 lab=vss}
T {copy of mn1} -330 480 0 0 0.2 0.2 {}
T {reference ladder of 24 units (12.5 kohm, 4 uA); the taps see 56 kohm (vcmi), 70 kohm (vcmo2) and 74 kohm (vcmo1)} 600 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=RL0 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l41 lab=ladder1}
C {lab_pin.sym} 600 730 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 800 700 0 0 {name=RL1 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l43 lab=ladder2}
C {lab_pin.sym} 800 730 0 0 {name=l44 lab=ladder1}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=RL2 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l45 lab=ladder3}
C {lab_pin.sym} 1000 730 0 0 {name=l46 lab=ladder2}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=RL3 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l47 lab=ladder4}
C {lab_pin.sym} 1200 730 0 0 {name=l48 lab=ladder3}
C {sg13g2_pr/rppd.sym} 1400 700 0 0 {name=RL4 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l49 lab=ladder5}
C {lab_pin.sym} 1400 730 0 0 {name=l50 lab=ladder4}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=RL5 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l51 lab=vcmi}
C {lab_pin.sym} 1600 730 0 0 {name=l52 lab=ladder5}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=RL6 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l53 lab=ladder7}
C {lab_pin.sym} 600 530 0 0 {name=l54 lab=vcmi}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RL7 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l55 lab=ladder8}
C {lab_pin.sym} 800 530 0 0 {name=l56 lab=ladder7}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RL8 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l57 lab=vcmo2}
C {lab_pin.sym} 1000 530 0 0 {name=l58 lab=ladder8}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RL9 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l59 lab=ladder10}
C {lab_pin.sym} 1200 530 0 0 {name=l60 lab=vcmo2}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=RL10 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l61 lab=vcmo1}
C {lab_pin.sym} 1400 530 0 0 {name=l62 lab=ladder10}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RL11 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l63 lab=ladder12}
C {lab_pin.sym} 1600 530 0 0 {name=l64 lab=vcmo1}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RL12 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l65 lab=ladder13}
C {lab_pin.sym} 600 330 0 0 {name=l66 lab=ladder12}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RL13 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l67 lab=ladder14}
C {lab_pin.sym} 800 330 0 0 {name=l68 lab=ladder13}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RL14 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l69 lab=ladder15}
C {lab_pin.sym} 1000 330 0 0 {name=l70 lab=ladder14}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RL15 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l71 lab=ladder16}
C {lab_pin.sym} 1200 330 0 0 {name=l72 lab=ladder15}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=RL16 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l73 lab=ladder17}
C {lab_pin.sym} 1400 330 0 0 {name=l74 lab=ladder16}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RL17 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l75 lab=ladder18}
C {lab_pin.sym} 1600 330 0 0 {name=l76 lab=ladder17}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RL18 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l77 lab=ladder19}
C {lab_pin.sym} 600 130 0 0 {name=l78 lab=ladder18}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RL19 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l79 lab=ladder20}
C {lab_pin.sym} 800 130 0 0 {name=l80 lab=ladder19}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RL20 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l81 lab=ladder21}
C {lab_pin.sym} 1000 130 0 0 {name=l82 lab=ladder20}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=RL21 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l83 lab=ladder22}
C {lab_pin.sym} 1200 130 0 0 {name=l84 lab=ladder21}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RL22 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l85 lab=ladder23}
C {lab_pin.sym} 1400 130 0 0 {name=l86 lab=ladder22}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=RL23 w=0.5u l=24u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1600 130 0 0 {name=l88 lab=ladder23}
T {reference decoupling of about 4.7 pF each (50 fF switched across 50 mV moves a level by 0.5 mV)} 600 900 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CD1 w=56u l=56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l89 lab=vcmi}
C {lab_pin.sym} 600 1030 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CD2 w=56u l=56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l91 lab=vcmo1}
C {lab_pin.sym} 900 1030 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CD3 w=56u l=56u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l93 lab=vcmo2}
C {lab_pin.sym} 1200 1030 0 0 {name=l94 lab=vss}
T {wire loads, about 0.1 fF/um of metal2} -1400 800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -1400 1000 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -1400 970 0 0 {name=l95 lab=vbp}
C {lab_pin.sym} -1400 1030 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1280 1000 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -1280 970 0 0 {name=l97 lab=vbpc}
C {lab_pin.sym} -1280 1030 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1160 1000 0 0 {name=CW3 C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -1160 970 0 0 {name=l99 lab=vcmi}
C {lab_pin.sym} -1160 1030 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1040 1000 0 0 {name=CW4 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -1040 970 0 0 {name=l101 lab=vcmo1}
C {lab_pin.sym} -1040 1030 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -920 1000 0 0 {name=CW5 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -920 970 0 0 {name=l103 lab=vcmo2}
C {lab_pin.sym} -920 1030 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 1000 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -800 970 0 0 {name=l105 lab=ibo1}
C {lab_pin.sym} -800 1030 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -680 1000 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -680 970 0 0 {name=l107 lab=ibo2}
C {lab_pin.sym} -680 1030 0 0 {name=l108 lab=vss}
T {inter-block routes of 200 um (vcmi 500 um, to both integrators)} -1400 1080 0 0 0.2 0.2 {}
