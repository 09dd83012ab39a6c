v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -900 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1900 -870 0 0 {name=p_vss lab=vss}
C {ipin.sym} -1900 -840 0 0 {name=p_clk lab=clk}
C {ipin.sym} -1900 -810 0 0 {name=p_rst lab=rst}
C {ipin.sym} -1900 -780 0 0 {name=p_chop lab=chop}
C {opin.sym} -1900 -750 0 0 {name=p_a0 lab=a0}
C {opin.sym} -1900 -720 0 0 {name=p_a1 lab=a1}
C {opin.sym} -1900 -690 0 0 {name=p_a2 lab=a2}
C {opin.sym} -1900 -660 0 0 {name=p_a3 lab=a3}
C {opin.sym} -1900 -630 0 0 {name=p_a4 lab=a4}
C {opin.sym} -1900 -600 0 0 {name=p_a5 lab=a5}
C {opin.sym} -1900 -570 0 0 {name=p_b0 lab=b0}
C {opin.sym} -1900 -540 0 0 {name=p_b1 lab=b1}
C {opin.sym} -1900 -510 0 0 {name=p_b2 lab=b2}
C {opin.sym} -1900 -480 0 0 {name=p_b3 lab=b3}
C {opin.sym} -1900 -450 0 0 {name=p_b4 lab=b4}
C {opin.sym} -1900 -420 0 0 {name=p_b5 lab=b5}
T {clock, reset and chop buffers} -1400 -1000 0 0 0.25 0.25 {}
T {minimum devices throughout, every node drives one or two gates} -1400 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -850 0 0 {name=MP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -880 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1420 -850 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -1380 -820 0 0 {name=l3 lab=clk_n}
C {lab_pin.sym} -1380 -850 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -730 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -760 0 0 {name=l5 lab=clk_n}
C {lab_pin.sym} -1420 -730 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -1380 -700 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -1380 -730 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -850 0 0 {name=MP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -880 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -1220 -850 0 0 {name=l10 lab=clk_n}
C {lab_pin.sym} -1180 -820 0 0 {name=l11 lab=clk_b}
C {lab_pin.sym} -1180 -850 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -730 0 0 {name=MN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -760 0 0 {name=l13 lab=clk_b}
C {lab_pin.sym} -1220 -730 0 0 {name=l14 lab=clk_n}
C {lab_pin.sym} -1180 -700 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -1180 -730 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -850 0 0 {name=MP3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -880 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -1020 -850 0 0 {name=l18 lab=rst}
C {lab_pin.sym} -980 -820 0 0 {name=l19 lab=rst_n}
C {lab_pin.sym} -980 -850 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -730 0 0 {name=MN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -760 0 0 {name=l21 lab=rst_n}
C {lab_pin.sym} -1020 -730 0 0 {name=l22 lab=rst}
C {lab_pin.sym} -980 -700 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -980 -730 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -850 0 0 {name=MP4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -880 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -820 -850 0 0 {name=l26 lab=chop}
C {lab_pin.sym} -780 -820 0 0 {name=l27 lab=chop_n}
C {lab_pin.sym} -780 -850 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -730 0 0 {name=MN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -760 0 0 {name=l29 lab=chop_n}
C {lab_pin.sym} -820 -730 0 0 {name=l30 lab=chop}
C {lab_pin.sym} -780 -700 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -780 -730 0 0 {name=l32 lab=vss}
T {johnson counter, cleared to 000 by rst and stepped on the rising clock edge} -1400 -600 0 0 0.25 0.25 {}
T {flip-flop 0} -1400 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -450 0 0 {name=MN5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 -480 0 0 {name=l33 lab=m0}
C {lab_pin.sym} -1420 -450 0 0 {name=l34 lab=clk_n}
C {lab_pin.sym} -1380 -420 0 0 {name=l35 lab=q2_n}
C {lab_pin.sym} -1380 -450 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -330 0 0 {name=MP5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 -360 0 0 {name=l37 lab=q2_n}
C {lab_pin.sym} -1420 -330 0 0 {name=l38 lab=clk_b}
C {lab_pin.sym} -1380 -300 0 0 {name=l39 lab=m0}
C {lab_pin.sym} -1380 -330 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -450 0 0 {name=MP6 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -480 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -1220 -450 0 0 {name=l42 lab=m0}
C {lab_pin.sym} -1180 -420 0 0 {name=l43 lab=mb0}
C {lab_pin.sym} -1180 -450 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 -450 0 0 {name=MP7 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1030 -480 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -1070 -450 0 0 {name=l46 lab=rst_n}
C {lab_pin.sym} -1030 -420 0 0 {name=l47 lab=mb0}
C {lab_pin.sym} -1030 -450 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -330 0 0 {name=MN6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -360 0 0 {name=l49 lab=mb0}
C {lab_pin.sym} -1220 -330 0 0 {name=l50 lab=m0}
C {lab_pin.sym} -1180 -300 0 0 {name=l51 lab=ms0}
C {lab_pin.sym} -1180 -330 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 -330 0 0 {name=MN7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 -360 0 0 {name=l53 lab=ms0}
C {lab_pin.sym} -1070 -330 0 0 {name=l54 lab=rst_n}
C {lab_pin.sym} -1030 -300 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -1030 -330 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 -450 0 0 {name=MP8 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 -480 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -870 -450 0 0 {name=l58 lab=mb0}
C {lab_pin.sym} -830 -420 0 0 {name=l59 lab=mf0}
C {lab_pin.sym} -830 -450 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 -330 0 0 {name=MN8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 -360 0 0 {name=l61 lab=mf0}
C {lab_pin.sym} -870 -330 0 0 {name=l62 lab=mb0}
C {lab_pin.sym} -830 -300 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -830 -330 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 -450 0 0 {name=MN9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 -480 0 0 {name=l65 lab=m0}
C {lab_pin.sym} -670 -450 0 0 {name=l66 lab=clk_b}
C {lab_pin.sym} -630 -420 0 0 {name=l67 lab=mf0}
C {lab_pin.sym} -630 -450 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 -330 0 0 {name=MP9 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 -360 0 0 {name=l69 lab=mf0}
C {lab_pin.sym} -670 -330 0 0 {name=l70 lab=clk_n}
C {lab_pin.sym} -630 -300 0 0 {name=l71 lab=m0}
C {lab_pin.sym} -630 -330 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -450 0 0 {name=MN10 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -480 0 0 {name=l73 lab=s0}
C {lab_pin.sym} -470 -450 0 0 {name=l74 lab=clk_b}
C {lab_pin.sym} -430 -420 0 0 {name=l75 lab=mb0}
C {lab_pin.sym} -430 -450 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -330 0 0 {name=MP10 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -360 0 0 {name=l77 lab=mb0}
C {lab_pin.sym} -470 -330 0 0 {name=l78 lab=clk_n}
C {lab_pin.sym} -430 -300 0 0 {name=l79 lab=s0}
C {lab_pin.sym} -430 -330 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -450 0 0 {name=MP11 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -480 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -270 -450 0 0 {name=l82 lab=s0}
C {lab_pin.sym} -230 -420 0 0 {name=l83 lab=qs0}
C {lab_pin.sym} -230 -450 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -450 0 0 {name=MP12 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -480 0 0 {name=l85 lab=qs0}
C {lab_pin.sym} -120 -450 0 0 {name=l86 lab=rst}
C {lab_pin.sym} -80 -420 0 0 {name=l87 lab=q0}
C {lab_pin.sym} -80 -450 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -330 0 0 {name=MN11 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -360 0 0 {name=l89 lab=q0}
C {lab_pin.sym} -270 -330 0 0 {name=l90 lab=s0}
C {lab_pin.sym} -230 -300 0 0 {name=l91 lab=vss}
C {lab_pin.sym} -230 -330 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -330 0 0 {name=MN12 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -360 0 0 {name=l93 lab=q0}
C {lab_pin.sym} -120 -330 0 0 {name=l94 lab=rst}
C {lab_pin.sym} -80 -300 0 0 {name=l95 lab=vss}
C {lab_pin.sym} -80 -330 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=MP13 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 80 -450 0 0 {name=l98 lab=q0}
C {lab_pin.sym} 120 -420 0 0 {name=l99 lab=q0_n}
C {lab_pin.sym} 120 -450 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -330 0 0 {name=MN13 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -360 0 0 {name=l101 lab=q0_n}
C {lab_pin.sym} 80 -330 0 0 {name=l102 lab=q0}
C {lab_pin.sym} 120 -300 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 120 -330 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=MN14 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l105 lab=s0}
C {lab_pin.sym} 280 -450 0 0 {name=l106 lab=clk_n}
C {lab_pin.sym} 320 -420 0 0 {name=l107 lab=q0_n}
C {lab_pin.sym} 320 -450 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -330 0 0 {name=MP14 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -360 0 0 {name=l109 lab=q0_n}
C {lab_pin.sym} 280 -330 0 0 {name=l110 lab=clk_b}
C {lab_pin.sym} 320 -300 0 0 {name=l111 lab=s0}
C {lab_pin.sym} 320 -330 0 0 {name=l112 lab=vdd}
T {flip-flop 1} -1400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 150 0 0 {name=MN15 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 120 0 0 {name=l113 lab=m1}
C {lab_pin.sym} -1420 150 0 0 {name=l114 lab=clk_n}
C {lab_pin.sym} -1380 180 0 0 {name=l115 lab=q0}
C {lab_pin.sym} -1380 150 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 270 0 0 {name=MP15 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 240 0 0 {name=l117 lab=q0}
C {lab_pin.sym} -1420 270 0 0 {name=l118 lab=clk_b}
C {lab_pin.sym} -1380 300 0 0 {name=l119 lab=m1}
C {lab_pin.sym} -1380 270 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 150 0 0 {name=MP16 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 120 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -1220 150 0 0 {name=l122 lab=m1}
C {lab_pin.sym} -1180 180 0 0 {name=l123 lab=mb1}
C {lab_pin.sym} -1180 150 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 150 0 0 {name=MP17 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1030 120 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} -1070 150 0 0 {name=l126 lab=rst_n}
C {lab_pin.sym} -1030 180 0 0 {name=l127 lab=mb1}
C {lab_pin.sym} -1030 150 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 270 0 0 {name=MN16 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 240 0 0 {name=l129 lab=mb1}
C {lab_pin.sym} -1220 270 0 0 {name=l130 lab=m1}
C {lab_pin.sym} -1180 300 0 0 {name=l131 lab=ms1}
C {lab_pin.sym} -1180 270 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 270 0 0 {name=MN17 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 240 0 0 {name=l133 lab=ms1}
C {lab_pin.sym} -1070 270 0 0 {name=l134 lab=rst_n}
C {lab_pin.sym} -1030 300 0 0 {name=l135 lab=vss}
C {lab_pin.sym} -1030 270 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 150 0 0 {name=MP18 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 120 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -870 150 0 0 {name=l138 lab=mb1}
C {lab_pin.sym} -830 180 0 0 {name=l139 lab=mf1}
C {lab_pin.sym} -830 150 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 270 0 0 {name=MN18 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 240 0 0 {name=l141 lab=mf1}
C {lab_pin.sym} -870 270 0 0 {name=l142 lab=mb1}
C {lab_pin.sym} -830 300 0 0 {name=l143 lab=vss}
C {lab_pin.sym} -830 270 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 150 0 0 {name=MN19 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 120 0 0 {name=l145 lab=m1}
C {lab_pin.sym} -670 150 0 0 {name=l146 lab=clk_b}
C {lab_pin.sym} -630 180 0 0 {name=l147 lab=mf1}
C {lab_pin.sym} -630 150 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 270 0 0 {name=MP19 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 240 0 0 {name=l149 lab=mf1}
C {lab_pin.sym} -670 270 0 0 {name=l150 lab=clk_n}
C {lab_pin.sym} -630 300 0 0 {name=l151 lab=m1}
C {lab_pin.sym} -630 270 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 150 0 0 {name=MN20 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 120 0 0 {name=l153 lab=s1}
C {lab_pin.sym} -470 150 0 0 {name=l154 lab=clk_b}
C {lab_pin.sym} -430 180 0 0 {name=l155 lab=mb1}
C {lab_pin.sym} -430 150 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 270 0 0 {name=MP20 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 240 0 0 {name=l157 lab=mb1}
C {lab_pin.sym} -470 270 0 0 {name=l158 lab=clk_n}
C {lab_pin.sym} -430 300 0 0 {name=l159 lab=s1}
C {lab_pin.sym} -430 270 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 150 0 0 {name=MP21 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 120 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -270 150 0 0 {name=l162 lab=s1}
C {lab_pin.sym} -230 180 0 0 {name=l163 lab=qs1}
C {lab_pin.sym} -230 150 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 150 0 0 {name=MP22 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 120 0 0 {name=l165 lab=qs1}
C {lab_pin.sym} -120 150 0 0 {name=l166 lab=rst}
C {lab_pin.sym} -80 180 0 0 {name=l167 lab=q1}
C {lab_pin.sym} -80 150 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 270 0 0 {name=MN21 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 240 0 0 {name=l169 lab=q1}
C {lab_pin.sym} -270 270 0 0 {name=l170 lab=s1}
C {lab_pin.sym} -230 300 0 0 {name=l171 lab=vss}
C {lab_pin.sym} -230 270 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 270 0 0 {name=MN22 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 240 0 0 {name=l173 lab=q1}
C {lab_pin.sym} -120 270 0 0 {name=l174 lab=rst}
C {lab_pin.sym} -80 300 0 0 {name=l175 lab=vss}
C {lab_pin.sym} -80 270 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=MP23 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 80 150 0 0 {name=l178 lab=q1}
C {lab_pin.sym} 120 180 0 0 {name=l179 lab=q1_n}
C {lab_pin.sym} 120 150 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 270 0 0 {name=MN23 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 240 0 0 {name=l181 lab=q1_n}
C {lab_pin.sym} 80 270 0 0 {name=l182 lab=q1}
C {lab_pin.sym} 120 300 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 120 270 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN24 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l185 lab=s1}
C {lab_pin.sym} 280 150 0 0 {name=l186 lab=clk_n}
C {lab_pin.sym} 320 180 0 0 {name=l187 lab=q1_n}
C {lab_pin.sym} 320 150 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 270 0 0 {name=MP24 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 240 0 0 {name=l189 lab=q1_n}
C {lab_pin.sym} 280 270 0 0 {name=l190 lab=clk_b}
C {lab_pin.sym} 320 300 0 0 {name=l191 lab=s1}
C {lab_pin.sym} 320 270 0 0 {name=l192 lab=vdd}
T {flip-flop 2} -1400 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 750 0 0 {name=MN25 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 720 0 0 {name=l193 lab=m2}
C {lab_pin.sym} -1420 750 0 0 {name=l194 lab=clk_n}
C {lab_pin.sym} -1380 780 0 0 {name=l195 lab=q1}
C {lab_pin.sym} -1380 750 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 870 0 0 {name=MP25 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 840 0 0 {name=l197 lab=q1}
C {lab_pin.sym} -1420 870 0 0 {name=l198 lab=clk_b}
C {lab_pin.sym} -1380 900 0 0 {name=l199 lab=m2}
C {lab_pin.sym} -1380 870 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 750 0 0 {name=MP26 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 720 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} -1220 750 0 0 {name=l202 lab=m2}
C {lab_pin.sym} -1180 780 0 0 {name=l203 lab=mb2}
C {lab_pin.sym} -1180 750 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 750 0 0 {name=MP27 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1030 720 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} -1070 750 0 0 {name=l206 lab=rst_n}
C {lab_pin.sym} -1030 780 0 0 {name=l207 lab=mb2}
C {lab_pin.sym} -1030 750 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 870 0 0 {name=MN26 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 840 0 0 {name=l209 lab=mb2}
C {lab_pin.sym} -1220 870 0 0 {name=l210 lab=m2}
C {lab_pin.sym} -1180 900 0 0 {name=l211 lab=ms2}
C {lab_pin.sym} -1180 870 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 870 0 0 {name=MN27 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 840 0 0 {name=l213 lab=ms2}
C {lab_pin.sym} -1070 870 0 0 {name=l214 lab=rst_n}
C {lab_pin.sym} -1030 900 0 0 {name=l215 lab=vss}
C {lab_pin.sym} -1030 870 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 750 0 0 {name=MP28 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 720 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} -870 750 0 0 {name=l218 lab=mb2}
C {lab_pin.sym} -830 780 0 0 {name=l219 lab=mf2}
C {lab_pin.sym} -830 750 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 870 0 0 {name=MN28 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 840 0 0 {name=l221 lab=mf2}
C {lab_pin.sym} -870 870 0 0 {name=l222 lab=mb2}
C {lab_pin.sym} -830 900 0 0 {name=l223 lab=vss}
C {lab_pin.sym} -830 870 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 750 0 0 {name=MN29 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 720 0 0 {name=l225 lab=m2}
C {lab_pin.sym} -670 750 0 0 {name=l226 lab=clk_b}
C {lab_pin.sym} -630 780 0 0 {name=l227 lab=mf2}
C {lab_pin.sym} -630 750 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 870 0 0 {name=MP29 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 840 0 0 {name=l229 lab=mf2}
C {lab_pin.sym} -670 870 0 0 {name=l230 lab=clk_n}
C {lab_pin.sym} -630 900 0 0 {name=l231 lab=m2}
C {lab_pin.sym} -630 870 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 750 0 0 {name=MN30 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 720 0 0 {name=l233 lab=s2}
C {lab_pin.sym} -470 750 0 0 {name=l234 lab=clk_b}
C {lab_pin.sym} -430 780 0 0 {name=l235 lab=mb2}
C {lab_pin.sym} -430 750 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 870 0 0 {name=MP30 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 840 0 0 {name=l237 lab=mb2}
C {lab_pin.sym} -470 870 0 0 {name=l238 lab=clk_n}
C {lab_pin.sym} -430 900 0 0 {name=l239 lab=s2}
C {lab_pin.sym} -430 870 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 750 0 0 {name=MP31 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 720 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} -270 750 0 0 {name=l242 lab=s2}
C {lab_pin.sym} -230 780 0 0 {name=l243 lab=qs2}
C {lab_pin.sym} -230 750 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 750 0 0 {name=MP32 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 720 0 0 {name=l245 lab=qs2}
C {lab_pin.sym} -120 750 0 0 {name=l246 lab=rst}
C {lab_pin.sym} -80 780 0 0 {name=l247 lab=q2}
C {lab_pin.sym} -80 750 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 870 0 0 {name=MN31 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 840 0 0 {name=l249 lab=q2}
C {lab_pin.sym} -270 870 0 0 {name=l250 lab=s2}
C {lab_pin.sym} -230 900 0 0 {name=l251 lab=vss}
C {lab_pin.sym} -230 870 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 870 0 0 {name=MN32 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 840 0 0 {name=l253 lab=q2}
C {lab_pin.sym} -120 870 0 0 {name=l254 lab=rst}
C {lab_pin.sym} -80 900 0 0 {name=l255 lab=vss}
C {lab_pin.sym} -80 870 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 750 0 0 {name=MP33 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 720 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 80 750 0 0 {name=l258 lab=q2}
C {lab_pin.sym} 120 780 0 0 {name=l259 lab=q2_n}
C {lab_pin.sym} 120 750 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 870 0 0 {name=MN33 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 840 0 0 {name=l261 lab=q2_n}
C {lab_pin.sym} 80 870 0 0 {name=l262 lab=q2}
C {lab_pin.sym} 120 900 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 120 870 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MN34 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l265 lab=s2}
C {lab_pin.sym} 280 750 0 0 {name=l266 lab=clk_n}
C {lab_pin.sym} 320 780 0 0 {name=l267 lab=q2_n}
C {lab_pin.sym} 320 750 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 870 0 0 {name=MP34 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 840 0 0 {name=l269 lab=q2_n}
C {lab_pin.sym} 280 870 0 0 {name=l270 lab=clk_b}
C {lab_pin.sym} 320 900 0 0 {name=l271 lab=s2}
C {lab_pin.sym} 320 870 0 0 {name=l272 lab=vdd}
T {one-hot select and its swap with chop, unit k to group a when ak is high} -1400 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 1550 0 0 {name=MP35 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 1520 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} -1420 1550 0 0 {name=l274 lab=q2}
C {lab_pin.sym} -1380 1580 0 0 {name=l275 lab=ss0}
C {lab_pin.sym} -1380 1550 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 1550 0 0 {name=MP36 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1230 1520 0 0 {name=l277 lab=ss0}
C {lab_pin.sym} -1270 1550 0 0 {name=l278 lab=q0}
C {lab_pin.sym} -1230 1580 0 0 {name=l279 lab=sel0}
C {lab_pin.sym} -1230 1550 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 1670 0 0 {name=MN35 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 1640 0 0 {name=l281 lab=sel0}
C {lab_pin.sym} -1420 1670 0 0 {name=l282 lab=q2}
C {lab_pin.sym} -1380 1700 0 0 {name=l283 lab=vss}
C {lab_pin.sym} -1380 1670 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1250 1670 0 0 {name=MN36 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1230 1640 0 0 {name=l285 lab=sel0}
C {lab_pin.sym} -1270 1670 0 0 {name=l286 lab=q0}
C {lab_pin.sym} -1230 1700 0 0 {name=l287 lab=vss}
C {lab_pin.sym} -1230 1670 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 1550 0 0 {name=MP37 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1030 1520 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} -1070 1550 0 0 {name=l290 lab=sel0}
C {lab_pin.sym} -1030 1580 0 0 {name=l291 lab=sel0_n}
C {lab_pin.sym} -1030 1550 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 1670 0 0 {name=MN37 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 1640 0 0 {name=l293 lab=sel0_n}
C {lab_pin.sym} -1070 1670 0 0 {name=l294 lab=sel0}
C {lab_pin.sym} -1030 1700 0 0 {name=l295 lab=vss}
C {lab_pin.sym} -1030 1670 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 1550 0 0 {name=MN38 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 1520 0 0 {name=l297 lab=a0}
C {lab_pin.sym} -870 1550 0 0 {name=l298 lab=chop_n}
C {lab_pin.sym} -830 1580 0 0 {name=l299 lab=sel0}
C {lab_pin.sym} -830 1550 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 1670 0 0 {name=MP38 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 1640 0 0 {name=l301 lab=sel0}
C {lab_pin.sym} -870 1670 0 0 {name=l302 lab=chop}
C {lab_pin.sym} -830 1700 0 0 {name=l303 lab=a0}
C {lab_pin.sym} -830 1670 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 1550 0 0 {name=MN39 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 1520 0 0 {name=l305 lab=a0}
C {lab_pin.sym} -670 1550 0 0 {name=l306 lab=chop}
C {lab_pin.sym} -630 1580 0 0 {name=l307 lab=sel0_n}
C {lab_pin.sym} -630 1550 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 1670 0 0 {name=MP39 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 1640 0 0 {name=l309 lab=sel0_n}
C {lab_pin.sym} -670 1670 0 0 {name=l310 lab=chop_n}
C {lab_pin.sym} -630 1700 0 0 {name=l311 lab=a0}
C {lab_pin.sym} -630 1670 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 1550 0 0 {name=MN40 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 1520 0 0 {name=l313 lab=b0}
C {lab_pin.sym} -470 1550 0 0 {name=l314 lab=chop_n}
C {lab_pin.sym} -430 1580 0 0 {name=l315 lab=sel0_n}
C {lab_pin.sym} -430 1550 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 1670 0 0 {name=MP40 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 1640 0 0 {name=l317 lab=sel0_n}
C {lab_pin.sym} -470 1670 0 0 {name=l318 lab=chop}
C {lab_pin.sym} -430 1700 0 0 {name=l319 lab=b0}
C {lab_pin.sym} -430 1670 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 1550 0 0 {name=MN41 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 1520 0 0 {name=l321 lab=b0}
C {lab_pin.sym} -270 1550 0 0 {name=l322 lab=chop}
C {lab_pin.sym} -230 1580 0 0 {name=l323 lab=sel0}
C {lab_pin.sym} -230 1550 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 1670 0 0 {name=MP41 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 1640 0 0 {name=l325 lab=sel0}
C {lab_pin.sym} -270 1670 0 0 {name=l326 lab=chop_n}
C {lab_pin.sym} -230 1700 0 0 {name=l327 lab=b0}
C {lab_pin.sym} -230 1670 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 1850 0 0 {name=MP42 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 1820 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} -1420 1850 0 0 {name=l330 lab=q0_n}
C {lab_pin.sym} -1380 1880 0 0 {name=l331 lab=ss1}
C {lab_pin.sym} -1380 1850 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 1850 0 0 {name=MP43 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1230 1820 0 0 {name=l333 lab=ss1}
C {lab_pin.sym} -1270 1850 0 0 {name=l334 lab=q1}
C {lab_pin.sym} -1230 1880 0 0 {name=l335 lab=sel1}
C {lab_pin.sym} -1230 1850 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 1970 0 0 {name=MN42 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 1940 0 0 {name=l337 lab=sel1}
C {lab_pin.sym} -1420 1970 0 0 {name=l338 lab=q0_n}
C {lab_pin.sym} -1380 2000 0 0 {name=l339 lab=vss}
C {lab_pin.sym} -1380 1970 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1250 1970 0 0 {name=MN43 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1230 1940 0 0 {name=l341 lab=sel1}
C {lab_pin.sym} -1270 1970 0 0 {name=l342 lab=q1}
C {lab_pin.sym} -1230 2000 0 0 {name=l343 lab=vss}
C {lab_pin.sym} -1230 1970 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 1850 0 0 {name=MP44 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1030 1820 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} -1070 1850 0 0 {name=l346 lab=sel1}
C {lab_pin.sym} -1030 1880 0 0 {name=l347 lab=sel1_n}
C {lab_pin.sym} -1030 1850 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 1970 0 0 {name=MN44 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 1940 0 0 {name=l349 lab=sel1_n}
C {lab_pin.sym} -1070 1970 0 0 {name=l350 lab=sel1}
C {lab_pin.sym} -1030 2000 0 0 {name=l351 lab=vss}
C {lab_pin.sym} -1030 1970 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 1850 0 0 {name=MN45 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 1820 0 0 {name=l353 lab=a1}
C {lab_pin.sym} -870 1850 0 0 {name=l354 lab=chop_n}
C {lab_pin.sym} -830 1880 0 0 {name=l355 lab=sel1}
C {lab_pin.sym} -830 1850 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 1970 0 0 {name=MP45 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 1940 0 0 {name=l357 lab=sel1}
C {lab_pin.sym} -870 1970 0 0 {name=l358 lab=chop}
C {lab_pin.sym} -830 2000 0 0 {name=l359 lab=a1}
C {lab_pin.sym} -830 1970 0 0 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 1850 0 0 {name=MN46 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 1820 0 0 {name=l361 lab=a1}
C {lab_pin.sym} -670 1850 0 0 {name=l362 lab=chop}
C {lab_pin.sym} -630 1880 0 0 {name=l363 lab=sel1_n}
C {lab_pin.sym} -630 1850 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 1970 0 0 {name=MP46 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 1940 0 0 {name=l365 lab=sel1_n}
C {lab_pin.sym} -670 1970 0 0 {name=l366 lab=chop_n}
C {lab_pin.sym} -630 2000 0 0 {name=l367 lab=a1}
C {lab_pin.sym} -630 1970 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 1850 0 0 {name=MN47 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 1820 0 0 {name=l369 lab=b1}
C {lab_pin.sym} -470 1850 0 0 {name=l370 lab=chop_n}
C {lab_pin.sym} -430 1880 0 0 {name=l371 lab=sel1_n}
C {lab_pin.sym} -430 1850 0 0 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 1970 0 0 {name=MP47 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 1940 0 0 {name=l373 lab=sel1_n}
C {lab_pin.sym} -470 1970 0 0 {name=l374 lab=chop}
C {lab_pin.sym} -430 2000 0 0 {name=l375 lab=b1}
C {lab_pin.sym} -430 1970 0 0 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 1850 0 0 {name=MN48 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 1820 0 0 {name=l377 lab=b1}
C {lab_pin.sym} -270 1850 0 0 {name=l378 lab=chop}
C {lab_pin.sym} -230 1880 0 0 {name=l379 lab=sel1}
C {lab_pin.sym} -230 1850 0 0 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 1970 0 0 {name=MP48 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 1940 0 0 {name=l381 lab=sel1}
C {lab_pin.sym} -270 1970 0 0 {name=l382 lab=chop_n}
C {lab_pin.sym} -230 2000 0 0 {name=l383 lab=b1}
C {lab_pin.sym} -230 1970 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 2150 0 0 {name=MP49 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 2120 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} -1420 2150 0 0 {name=l386 lab=q1_n}
C {lab_pin.sym} -1380 2180 0 0 {name=l387 lab=ss2}
C {lab_pin.sym} -1380 2150 0 0 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 2150 0 0 {name=MP50 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1230 2120 0 0 {name=l389 lab=ss2}
C {lab_pin.sym} -1270 2150 0 0 {name=l390 lab=q2}
C {lab_pin.sym} -1230 2180 0 0 {name=l391 lab=sel2}
C {lab_pin.sym} -1230 2150 0 0 {name=l392 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 2270 0 0 {name=MN49 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 2240 0 0 {name=l393 lab=sel2}
C {lab_pin.sym} -1420 2270 0 0 {name=l394 lab=q1_n}
C {lab_pin.sym} -1380 2300 0 0 {name=l395 lab=vss}
C {lab_pin.sym} -1380 2270 0 0 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1250 2270 0 0 {name=MN50 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1230 2240 0 0 {name=l397 lab=sel2}
C {lab_pin.sym} -1270 2270 0 0 {name=l398 lab=q2}
C {lab_pin.sym} -1230 2300 0 0 {name=l399 lab=vss}
C {lab_pin.sym} -1230 2270 0 0 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 2150 0 0 {name=MP51 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1030 2120 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} -1070 2150 0 0 {name=l402 lab=sel2}
C {lab_pin.sym} -1030 2180 0 0 {name=l403 lab=sel2_n}
C {lab_pin.sym} -1030 2150 0 0 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 2270 0 0 {name=MN51 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 2240 0 0 {name=l405 lab=sel2_n}
C {lab_pin.sym} -1070 2270 0 0 {name=l406 lab=sel2}
C {lab_pin.sym} -1030 2300 0 0 {name=l407 lab=vss}
C {lab_pin.sym} -1030 2270 0 0 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 2150 0 0 {name=MN52 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 2120 0 0 {name=l409 lab=a2}
C {lab_pin.sym} -870 2150 0 0 {name=l410 lab=chop_n}
C {lab_pin.sym} -830 2180 0 0 {name=l411 lab=sel2}
C {lab_pin.sym} -830 2150 0 0 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 2270 0 0 {name=MP52 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 2240 0 0 {name=l413 lab=sel2}
C {lab_pin.sym} -870 2270 0 0 {name=l414 lab=chop}
C {lab_pin.sym} -830 2300 0 0 {name=l415 lab=a2}
C {lab_pin.sym} -830 2270 0 0 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 2150 0 0 {name=MN53 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 2120 0 0 {name=l417 lab=a2}
C {lab_pin.sym} -670 2150 0 0 {name=l418 lab=chop}
C {lab_pin.sym} -630 2180 0 0 {name=l419 lab=sel2_n}
C {lab_pin.sym} -630 2150 0 0 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 2270 0 0 {name=MP53 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 2240 0 0 {name=l421 lab=sel2_n}
C {lab_pin.sym} -670 2270 0 0 {name=l422 lab=chop_n}
C {lab_pin.sym} -630 2300 0 0 {name=l423 lab=a2}
C {lab_pin.sym} -630 2270 0 0 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 2150 0 0 {name=MN54 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 2120 0 0 {name=l425 lab=b2}
C {lab_pin.sym} -470 2150 0 0 {name=l426 lab=chop_n}
C {lab_pin.sym} -430 2180 0 0 {name=l427 lab=sel2_n}
C {lab_pin.sym} -430 2150 0 0 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 2270 0 0 {name=MP54 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 2240 0 0 {name=l429 lab=sel2_n}
C {lab_pin.sym} -470 2270 0 0 {name=l430 lab=chop}
C {lab_pin.sym} -430 2300 0 0 {name=l431 lab=b2}
C {lab_pin.sym} -430 2270 0 0 {name=l432 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 2150 0 0 {name=MN55 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 2120 0 0 {name=l433 lab=b2}
C {lab_pin.sym} -270 2150 0 0 {name=l434 lab=chop}
C {lab_pin.sym} -230 2180 0 0 {name=l435 lab=sel2}
C {lab_pin.sym} -230 2150 0 0 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 2270 0 0 {name=MP55 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 2240 0 0 {name=l437 lab=sel2}
C {lab_pin.sym} -270 2270 0 0 {name=l438 lab=chop_n}
C {lab_pin.sym} -230 2300 0 0 {name=l439 lab=b2}
C {lab_pin.sym} -230 2270 0 0 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 2450 0 0 {name=MP56 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 2420 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} -1420 2450 0 0 {name=l442 lab=q2_n}
C {lab_pin.sym} -1380 2480 0 0 {name=l443 lab=ss3}
C {lab_pin.sym} -1380 2450 0 0 {name=l444 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 2450 0 0 {name=MP57 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1230 2420 0 0 {name=l445 lab=ss3}
C {lab_pin.sym} -1270 2450 0 0 {name=l446 lab=q0_n}
C {lab_pin.sym} -1230 2480 0 0 {name=l447 lab=sel3}
C {lab_pin.sym} -1230 2450 0 0 {name=l448 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 2570 0 0 {name=MN56 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 2540 0 0 {name=l449 lab=sel3}
C {lab_pin.sym} -1420 2570 0 0 {name=l450 lab=q2_n}
C {lab_pin.sym} -1380 2600 0 0 {name=l451 lab=vss}
C {lab_pin.sym} -1380 2570 0 0 {name=l452 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1250 2570 0 0 {name=MN57 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1230 2540 0 0 {name=l453 lab=sel3}
C {lab_pin.sym} -1270 2570 0 0 {name=l454 lab=q0_n}
C {lab_pin.sym} -1230 2600 0 0 {name=l455 lab=vss}
C {lab_pin.sym} -1230 2570 0 0 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 2450 0 0 {name=MP58 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1030 2420 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} -1070 2450 0 0 {name=l458 lab=sel3}
C {lab_pin.sym} -1030 2480 0 0 {name=l459 lab=sel3_n}
C {lab_pin.sym} -1030 2450 0 0 {name=l460 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 2570 0 0 {name=MN58 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 2540 0 0 {name=l461 lab=sel3_n}
C {lab_pin.sym} -1070 2570 0 0 {name=l462 lab=sel3}
C {lab_pin.sym} -1030 2600 0 0 {name=l463 lab=vss}
C {lab_pin.sym} -1030 2570 0 0 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 2450 0 0 {name=MN59 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 2420 0 0 {name=l465 lab=a3}
C {lab_pin.sym} -870 2450 0 0 {name=l466 lab=chop_n}
C {lab_pin.sym} -830 2480 0 0 {name=l467 lab=sel3}
C {lab_pin.sym} -830 2450 0 0 {name=l468 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 2570 0 0 {name=MP59 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 2540 0 0 {name=l469 lab=sel3}
C {lab_pin.sym} -870 2570 0 0 {name=l470 lab=chop}
C {lab_pin.sym} -830 2600 0 0 {name=l471 lab=a3}
C {lab_pin.sym} -830 2570 0 0 {name=l472 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 2450 0 0 {name=MN60 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 2420 0 0 {name=l473 lab=a3}
C {lab_pin.sym} -670 2450 0 0 {name=l474 lab=chop}
C {lab_pin.sym} -630 2480 0 0 {name=l475 lab=sel3_n}
C {lab_pin.sym} -630 2450 0 0 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 2570 0 0 {name=MP60 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 2540 0 0 {name=l477 lab=sel3_n}
C {lab_pin.sym} -670 2570 0 0 {name=l478 lab=chop_n}
C {lab_pin.sym} -630 2600 0 0 {name=l479 lab=a3}
C {lab_pin.sym} -630 2570 0 0 {name=l480 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 2450 0 0 {name=MN61 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 2420 0 0 {name=l481 lab=b3}
C {lab_pin.sym} -470 2450 0 0 {name=l482 lab=chop_n}
C {lab_pin.sym} -430 2480 0 0 {name=l483 lab=sel3_n}
C {lab_pin.sym} -430 2450 0 0 {name=l484 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 2570 0 0 {name=MP61 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 2540 0 0 {name=l485 lab=sel3_n}
C {lab_pin.sym} -470 2570 0 0 {name=l486 lab=chop}
C {lab_pin.sym} -430 2600 0 0 {name=l487 lab=b3}
C {lab_pin.sym} -430 2570 0 0 {name=l488 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 2450 0 0 {name=MN62 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 2420 0 0 {name=l489 lab=b3}
C {lab_pin.sym} -270 2450 0 0 {name=l490 lab=chop}
C {lab_pin.sym} -230 2480 0 0 {name=l491 lab=sel3}
C {lab_pin.sym} -230 2450 0 0 {name=l492 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 2570 0 0 {name=MP62 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 2540 0 0 {name=l493 lab=sel3}
C {lab_pin.sym} -270 2570 0 0 {name=l494 lab=chop_n}
C {lab_pin.sym} -230 2600 0 0 {name=l495 lab=b3}
C {lab_pin.sym} -230 2570 0 0 {name=l496 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 2750 0 0 {name=MP63 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 2720 0 0 {name=l497 lab=vdd}
C {lab_pin.sym} -1420 2750 0 0 {name=l498 lab=q1_n}
C {lab_pin.sym} -1380 2780 0 0 {name=l499 lab=ss4}
C {lab_pin.sym} -1380 2750 0 0 {name=l500 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 2750 0 0 {name=MP64 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1230 2720 0 0 {name=l501 lab=ss4}
C {lab_pin.sym} -1270 2750 0 0 {name=l502 lab=q0}
C {lab_pin.sym} -1230 2780 0 0 {name=l503 lab=sel4}
C {lab_pin.sym} -1230 2750 0 0 {name=l504 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 2870 0 0 {name=MN63 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 2840 0 0 {name=l505 lab=sel4}
C {lab_pin.sym} -1420 2870 0 0 {name=l506 lab=q1_n}
C {lab_pin.sym} -1380 2900 0 0 {name=l507 lab=vss}
C {lab_pin.sym} -1380 2870 0 0 {name=l508 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1250 2870 0 0 {name=MN64 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1230 2840 0 0 {name=l509 lab=sel4}
C {lab_pin.sym} -1270 2870 0 0 {name=l510 lab=q0}
C {lab_pin.sym} -1230 2900 0 0 {name=l511 lab=vss}
C {lab_pin.sym} -1230 2870 0 0 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 2750 0 0 {name=MP65 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1030 2720 0 0 {name=l513 lab=vdd}
C {lab_pin.sym} -1070 2750 0 0 {name=l514 lab=sel4}
C {lab_pin.sym} -1030 2780 0 0 {name=l515 lab=sel4_n}
C {lab_pin.sym} -1030 2750 0 0 {name=l516 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 2870 0 0 {name=MN65 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 2840 0 0 {name=l517 lab=sel4_n}
C {lab_pin.sym} -1070 2870 0 0 {name=l518 lab=sel4}
C {lab_pin.sym} -1030 2900 0 0 {name=l519 lab=vss}
C {lab_pin.sym} -1030 2870 0 0 {name=l520 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 2750 0 0 {name=MN66 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 2720 0 0 {name=l521 lab=a4}
C {lab_pin.sym} -870 2750 0 0 {name=l522 lab=chop_n}
C {lab_pin.sym} -830 2780 0 0 {name=l523 lab=sel4}
C {lab_pin.sym} -830 2750 0 0 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 2870 0 0 {name=MP66 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 2840 0 0 {name=l525 lab=sel4}
C {lab_pin.sym} -870 2870 0 0 {name=l526 lab=chop}
C {lab_pin.sym} -830 2900 0 0 {name=l527 lab=a4}
C {lab_pin.sym} -830 2870 0 0 {name=l528 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 2750 0 0 {name=MN67 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 2720 0 0 {name=l529 lab=a4}
C {lab_pin.sym} -670 2750 0 0 {name=l530 lab=chop}
C {lab_pin.sym} -630 2780 0 0 {name=l531 lab=sel4_n}
C {lab_pin.sym} -630 2750 0 0 {name=l532 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 2870 0 0 {name=MP67 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 2840 0 0 {name=l533 lab=sel4_n}
C {lab_pin.sym} -670 2870 0 0 {name=l534 lab=chop_n}
C {lab_pin.sym} -630 2900 0 0 {name=l535 lab=a4}
C {lab_pin.sym} -630 2870 0 0 {name=l536 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 2750 0 0 {name=MN68 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 2720 0 0 {name=l537 lab=b4}
C {lab_pin.sym} -470 2750 0 0 {name=l538 lab=chop_n}
C {lab_pin.sym} -430 2780 0 0 {name=l539 lab=sel4_n}
C {lab_pin.sym} -430 2750 0 0 {name=l540 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 2870 0 0 {name=MP68 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 2840 0 0 {name=l541 lab=sel4_n}
C {lab_pin.sym} -470 2870 0 0 {name=l542 lab=chop}
C {lab_pin.sym} -430 2900 0 0 {name=l543 lab=b4}
C {lab_pin.sym} -430 2870 0 0 {name=l544 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 2750 0 0 {name=MN69 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 2720 0 0 {name=l545 lab=b4}
C {lab_pin.sym} -270 2750 0 0 {name=l546 lab=chop}
C {lab_pin.sym} -230 2780 0 0 {name=l547 lab=sel4}
C {lab_pin.sym} -230 2750 0 0 {name=l548 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 2870 0 0 {name=MP69 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 2840 0 0 {name=l549 lab=sel4}
C {lab_pin.sym} -270 2870 0 0 {name=l550 lab=chop_n}
C {lab_pin.sym} -230 2900 0 0 {name=l551 lab=b4}
C {lab_pin.sym} -230 2870 0 0 {name=l552 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 3050 0 0 {name=MP70 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 3020 0 0 {name=l553 lab=vdd}
C {lab_pin.sym} -1420 3050 0 0 {name=l554 lab=q2_n}
C {lab_pin.sym} -1380 3080 0 0 {name=l555 lab=ss5}
C {lab_pin.sym} -1380 3050 0 0 {name=l556 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 3050 0 0 {name=MP71 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1230 3020 0 0 {name=l557 lab=ss5}
C {lab_pin.sym} -1270 3050 0 0 {name=l558 lab=q1}
C {lab_pin.sym} -1230 3080 0 0 {name=l559 lab=sel5}
C {lab_pin.sym} -1230 3050 0 0 {name=l560 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 3170 0 0 {name=MN70 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 3140 0 0 {name=l561 lab=sel5}
C {lab_pin.sym} -1420 3170 0 0 {name=l562 lab=q2_n}
C {lab_pin.sym} -1380 3200 0 0 {name=l563 lab=vss}
C {lab_pin.sym} -1380 3170 0 0 {name=l564 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1250 3170 0 0 {name=MN71 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1230 3140 0 0 {name=l565 lab=sel5}
C {lab_pin.sym} -1270 3170 0 0 {name=l566 lab=q1}
C {lab_pin.sym} -1230 3200 0 0 {name=l567 lab=vss}
C {lab_pin.sym} -1230 3170 0 0 {name=l568 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1050 3050 0 0 {name=MP72 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1030 3020 0 0 {name=l569 lab=vdd}
C {lab_pin.sym} -1070 3050 0 0 {name=l570 lab=sel5}
C {lab_pin.sym} -1030 3080 0 0 {name=l571 lab=sel5_n}
C {lab_pin.sym} -1030 3050 0 0 {name=l572 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1050 3170 0 0 {name=MN72 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1030 3140 0 0 {name=l573 lab=sel5_n}
C {lab_pin.sym} -1070 3170 0 0 {name=l574 lab=sel5}
C {lab_pin.sym} -1030 3200 0 0 {name=l575 lab=vss}
C {lab_pin.sym} -1030 3170 0 0 {name=l576 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 3050 0 0 {name=MN73 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 3020 0 0 {name=l577 lab=a5}
C {lab_pin.sym} -870 3050 0 0 {name=l578 lab=chop_n}
C {lab_pin.sym} -830 3080 0 0 {name=l579 lab=sel5}
C {lab_pin.sym} -830 3050 0 0 {name=l580 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 3170 0 0 {name=MP73 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 3140 0 0 {name=l581 lab=sel5}
C {lab_pin.sym} -870 3170 0 0 {name=l582 lab=chop}
C {lab_pin.sym} -830 3200 0 0 {name=l583 lab=a5}
C {lab_pin.sym} -830 3170 0 0 {name=l584 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 3050 0 0 {name=MN74 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 3020 0 0 {name=l585 lab=a5}
C {lab_pin.sym} -670 3050 0 0 {name=l586 lab=chop}
C {lab_pin.sym} -630 3080 0 0 {name=l587 lab=sel5_n}
C {lab_pin.sym} -630 3050 0 0 {name=l588 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 3170 0 0 {name=MP74 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 3140 0 0 {name=l589 lab=sel5_n}
C {lab_pin.sym} -670 3170 0 0 {name=l590 lab=chop_n}
C {lab_pin.sym} -630 3200 0 0 {name=l591 lab=a5}
C {lab_pin.sym} -630 3170 0 0 {name=l592 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 3050 0 0 {name=MN75 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 3020 0 0 {name=l593 lab=b5}
C {lab_pin.sym} -470 3050 0 0 {name=l594 lab=chop_n}
C {lab_pin.sym} -430 3080 0 0 {name=l595 lab=sel5_n}
C {lab_pin.sym} -430 3050 0 0 {name=l596 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 3170 0 0 {name=MP75 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 3140 0 0 {name=l597 lab=sel5_n}
C {lab_pin.sym} -470 3170 0 0 {name=l598 lab=chop}
C {lab_pin.sym} -430 3200 0 0 {name=l599 lab=b5}
C {lab_pin.sym} -430 3170 0 0 {name=l600 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 3050 0 0 {name=MN76 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 3020 0 0 {name=l601 lab=b5}
C {lab_pin.sym} -270 3050 0 0 {name=l602 lab=chop}
C {lab_pin.sym} -230 3080 0 0 {name=l603 lab=sel5}
C {lab_pin.sym} -230 3050 0 0 {name=l604 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 3170 0 0 {name=MP76 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 3140 0 0 {name=l605 lab=sel5}
C {lab_pin.sym} -270 3170 0 0 {name=l606 lab=chop_n}
C {lab_pin.sym} -230 3200 0 0 {name=l607 lab=b5}
C {lab_pin.sym} -230 3170 0 0 {name=l608 lab=vdd}
