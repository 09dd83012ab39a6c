v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1700 -700 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1700 -670 0 0 {name=p_vss lab=vss}
C {ipin.sym} -1700 -640 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -1700 -610 0 0 {name=p_vbpc lab=vbpc}
C {opin.sym} -1700 -580 0 0 {name=p_vbe1 lab=vbe1}
C {opin.sym} -1700 -550 0 0 {name=p_vbe2 lab=vbe2}
T {unit current sources, one to q1 and five to q2} -1300 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -600 0 0 {name=MS0 w=21u l=2u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1320 -600 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -1280 -570 0 0 {name=l3 lab=node0}
C {lab_pin.sym} -1280 -600 0 0 {name=l4 lab=vdd}
T {2.6 x mp2 of bias for 4.5 uA (2.9 uA at slow_cold), 84 um2 for matching} -1230 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -400 0 0 {name=MC0 w=16u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -430 0 0 {name=l5 lab=node0}
C {lab_pin.sym} -1320 -400 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} -1280 -370 0 0 {name=l7 lab=vbe1}
C {lab_pin.sym} -1280 -400 0 0 {name=l8 lab=vdd}
T {wide, saturates with vbe2 at 0.77 V and vdd at 1.08 V} -1230 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MS1 w=21u l=2u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -320 -600 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} -280 -570 0 0 {name=l11 lab=node1}
C {lab_pin.sym} -280 -600 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MC1 w=16u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l13 lab=node1}
C {lab_pin.sym} -320 -400 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} -280 -370 0 0 {name=l15 lab=vbe2}
C {lab_pin.sym} -280 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MS2 w=21u l=2u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 -570 0 0 {name=l19 lab=node2}
C {lab_pin.sym} 20 -600 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MC2 w=16u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l21 lab=node2}
C {lab_pin.sym} -20 -400 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 20 -370 0 0 {name=l23 lab=vbe2}
C {lab_pin.sym} 20 -400 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MS3 w=21u l=2u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 320 -570 0 0 {name=l27 lab=node3}
C {lab_pin.sym} 320 -600 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MC3 w=16u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l29 lab=node3}
C {lab_pin.sym} 280 -400 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 320 -370 0 0 {name=l31 lab=vbe2}
C {lab_pin.sym} 320 -400 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MS4 w=21u l=2u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 620 -570 0 0 {name=l35 lab=node4}
C {lab_pin.sym} 620 -600 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MC4 w=16u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l37 lab=node4}
C {lab_pin.sym} 580 -400 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 620 -370 0 0 {name=l39 lab=vbe2}
C {lab_pin.sym} 620 -400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MS5 w=21u l=2u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 920 -570 0 0 {name=l43 lab=node5}
C {lab_pin.sym} 920 -600 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MC5 w=16u l=0.5u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l45 lab=node5}
C {lab_pin.sym} 880 -400 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 920 -370 0 0 {name=l47 lab=vbe2}
C {lab_pin.sym} 920 -400 0 0 {name=l48 lab=vdd}
T {sensing transistors} -600 -200 0 0 0.25 0.25 {}
T {four separate nx = 1 devices, so the 10 % area mismatch of the model averages to 5 %} -530 -120 0 0 0.2 0.2 {}
T {same as q1, the ratio comes from the currents only} 470 -120 0 0 0.2 0.2 {}
T {wire loads, 300 um to both integrators at about 0.1 fF/um} -600 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -600 500 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -600 470 0 0 {name=l81 lab=vbe1}
C {lab_pin.sym} -600 530 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 500 0 0 {name=CW2 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -400 470 0 0 {name=l83 lab=vbe2}
C {lab_pin.sym} -400 530 0 0 {name=l84 lab=vss}
T {no decoupling on vbe1 and vbe2, because a larger node capacitance only slows the settling of each packet} -600 600 0 0 0.2 0.2 {}
T {thermal node of each device tied to vss: self-heating is about 0.04 K at these currents, and the model's own thermal node returned NaN in the cold} -200 900 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2_5t.sym} -200 1000 0 0 {name=Q1A Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} -180 950 0 0 {name=l200 lab=vbe1}
C {lab_pin.sym} -240 1000 0 0 {name=l201 lab=vbe1}
C {lab_pin.sym} -180 1050 0 0 {name=l202 lab=vss}
C {lab_pin.sym} -150 1050 0 0 {name=l203 lab=vss}
C {lab_pin.sym} -130 1000 0 0 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} 0 1000 0 0 {name=Q2A Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l205 lab=vbe2}
C {lab_pin.sym} -40 1000 0 0 {name=l206 lab=vbe2}
C {lab_pin.sym} 20 1050 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 50 1050 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 70 1000 0 0 {name=l209 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} 200 1000 0 0 {name=Q1B Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l210 lab=vbe1}
C {lab_pin.sym} 160 1000 0 0 {name=l211 lab=vbe1}
C {lab_pin.sym} 220 1050 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 250 1050 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 270 1000 0 0 {name=l214 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} 400 1000 0 0 {name=Q2B Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} 420 950 0 0 {name=l215 lab=vbe2}
C {lab_pin.sym} 360 1000 0 0 {name=l216 lab=vbe2}
C {lab_pin.sym} 420 1050 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 450 1050 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 470 1000 0 0 {name=l219 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} 600 1000 0 0 {name=Q1C Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=l220 lab=vbe1}
C {lab_pin.sym} 560 1000 0 0 {name=l221 lab=vbe1}
C {lab_pin.sym} 620 1050 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 650 1050 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 670 1000 0 0 {name=l224 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} 800 1000 0 0 {name=Q2C Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} 820 950 0 0 {name=l225 lab=vbe2}
C {lab_pin.sym} 760 1000 0 0 {name=l226 lab=vbe2}
C {lab_pin.sym} 820 1050 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 850 1050 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 870 1000 0 0 {name=l229 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} 1000 1000 0 0 {name=Q1D Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} 1020 950 0 0 {name=l230 lab=vbe1}
C {lab_pin.sym} 960 1000 0 0 {name=l231 lab=vbe1}
C {lab_pin.sym} 1020 1050 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 1050 1050 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1070 1000 0 0 {name=l234 lab=vss}
C {sg13g2_pr/npn13G2_5t.sym} 1200 1000 0 0 {name=Q2D Nx=1 model=npn13G2_5t spiceprefix=X}
C {lab_pin.sym} 1220 950 0 0 {name=l235 lab=vbe2}
C {lab_pin.sym} 1160 1000 0 0 {name=l236 lab=vbe2}
C {lab_pin.sym} 1220 1050 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1250 1050 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1270 1000 0 0 {name=l239 lab=vss}
