v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -300 0 0 {name=MPA0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -330 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -980 -300 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} -1020 -300 0 0 {name=l3 lab=A0}
C {lab_pin.sym} -980 -270 0 0 {name=l4 lab=A0B}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -100 0 0 {name=MNA0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -130 0 0 {name=l5 lab=A0B}
C {lab_pin.sym} -980 -100 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -1020 -100 0 0 {name=l7 lab=A0}
C {lab_pin.sym} -980 -70 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 -300 0 0 {name=MPA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 -330 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} -830 -300 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} -870 -300 0 0 {name=l11 lab=A1}
C {lab_pin.sym} -830 -270 0 0 {name=l12 lab=A1B}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 -100 0 0 {name=MNA1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 -130 0 0 {name=l13 lab=A1B}
C {lab_pin.sym} -830 -100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -870 -100 0 0 {name=l15 lab=A1}
C {lab_pin.sym} -830 -70 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=MPE0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} -480 -300 0 0 {name=l18 lab=VDDP}
C {lab_pin.sym} -520 -300 0 0 {name=l19 lab=EN}
C {lab_pin.sym} -480 -270 0 0 {name=l20 lab=Y0B}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPH0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} -380 -300 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} -420 -300 0 0 {name=l23 lab=A1B}
C {lab_pin.sym} -380 -270 0 0 {name=l24 lab=Y0B}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPL0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} -280 -300 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} -320 -300 0 0 {name=l27 lab=A0B}
C {lab_pin.sym} -280 -270 0 0 {name=l28 lab=Y0B}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=MNE0 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 0 {name=l29 lab=Y0B}
C {lab_pin.sym} -480 0 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -520 0 0 0 {name=l31 lab=EN}
C {lab_pin.sym} -480 30 0 0 {name=l32 lab=S0E}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 150 0 0 {name=MNH0 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 120 0 0 {name=l33 lab=S0E}
C {lab_pin.sym} -480 150 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -520 150 0 0 {name=l35 lab=A1B}
C {lab_pin.sym} -480 180 0 0 {name=l36 lab=S0H}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 300 0 0 {name=MNL0 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 270 0 0 {name=l37 lab=S0H}
C {lab_pin.sym} -480 300 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -520 300 0 0 {name=l39 lab=A0B}
C {lab_pin.sym} -480 330 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPY0 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} -180 -300 0 0 {name=l42 lab=VDDP}
C {lab_pin.sym} -220 -300 0 0 {name=l43 lab=Y0B}
C {lab_pin.sym} -180 -270 0 0 {name=l44 lab=Y0}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MNY0 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l45 lab=Y0}
C {lab_pin.sym} -180 0 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -220 0 0 0 {name=l47 lab=Y0B}
C {lab_pin.sym} -180 30 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -300 0 0 {name=MPE1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -330 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} -30 -300 0 0 {name=l50 lab=VDDP}
C {lab_pin.sym} -70 -300 0 0 {name=l51 lab=EN}
C {lab_pin.sym} -30 -270 0 0 {name=l52 lab=Y1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -300 0 0 {name=MPH1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 -330 0 0 {name=l53 lab=VDDP}
C {lab_pin.sym} 70 -300 0 0 {name=l54 lab=VDDP}
C {lab_pin.sym} 30 -300 0 0 {name=l55 lab=A1B}
C {lab_pin.sym} 70 -270 0 0 {name=l56 lab=Y1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -300 0 0 {name=MPL1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -330 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 170 -300 0 0 {name=l58 lab=VDDP}
C {lab_pin.sym} 130 -300 0 0 {name=l59 lab=A0}
C {lab_pin.sym} 170 -270 0 0 {name=l60 lab=Y1B}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 0 0 0 {name=MNE1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 -30 0 0 {name=l61 lab=Y1B}
C {lab_pin.sym} -30 0 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} -70 0 0 0 {name=l63 lab=EN}
C {lab_pin.sym} -30 30 0 0 {name=l64 lab=S1E}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 150 0 0 {name=MNH1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 120 0 0 {name=l65 lab=S1E}
C {lab_pin.sym} -30 150 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} -70 150 0 0 {name=l67 lab=A1B}
C {lab_pin.sym} -30 180 0 0 {name=l68 lab=S1H}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 300 0 0 {name=MNL1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 270 0 0 {name=l69 lab=S1H}
C {lab_pin.sym} -30 300 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} -70 300 0 0 {name=l71 lab=A0}
C {lab_pin.sym} -30 330 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MPY1 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -330 0 0 {name=l73 lab=VDDP}
C {lab_pin.sym} 270 -300 0 0 {name=l74 lab=VDDP}
C {lab_pin.sym} 230 -300 0 0 {name=l75 lab=Y1B}
C {lab_pin.sym} 270 -270 0 0 {name=l76 lab=Y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MNY1 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l77 lab=Y1}
C {lab_pin.sym} 270 0 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 230 0 0 0 {name=l79 lab=Y1B}
C {lab_pin.sym} 270 30 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPE2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l81 lab=VDDP}
C {lab_pin.sym} 420 -300 0 0 {name=l82 lab=VDDP}
C {lab_pin.sym} 380 -300 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 420 -270 0 0 {name=l84 lab=Y2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MPH2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l85 lab=VDDP}
C {lab_pin.sym} 520 -300 0 0 {name=l86 lab=VDDP}
C {lab_pin.sym} 480 -300 0 0 {name=l87 lab=A1}
C {lab_pin.sym} 520 -270 0 0 {name=l88 lab=Y2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPL2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l89 lab=VDDP}
C {lab_pin.sym} 620 -300 0 0 {name=l90 lab=VDDP}
C {lab_pin.sym} 580 -300 0 0 {name=l91 lab=A0B}
C {lab_pin.sym} 620 -270 0 0 {name=l92 lab=Y2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNE2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l93 lab=Y2B}
C {lab_pin.sym} 420 0 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l95 lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l96 lab=S2E}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MNH2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l97 lab=S2E}
C {lab_pin.sym} 420 150 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l99 lab=A1}
C {lab_pin.sym} 420 180 0 0 {name=l100 lab=S2H}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNL2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l101 lab=S2H}
C {lab_pin.sym} 420 300 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l103 lab=A0B}
C {lab_pin.sym} 420 330 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPY2 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l105 lab=VDDP}
C {lab_pin.sym} 720 -300 0 0 {name=l106 lab=VDDP}
C {lab_pin.sym} 680 -300 0 0 {name=l107 lab=Y2B}
C {lab_pin.sym} 720 -270 0 0 {name=l108 lab=Y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNY2 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l109 lab=Y2}
C {lab_pin.sym} 720 0 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 680 0 0 0 {name=l111 lab=Y2B}
C {lab_pin.sym} 720 30 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -300 0 0 {name=MPE3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -330 0 0 {name=l113 lab=VDDP}
C {lab_pin.sym} 870 -300 0 0 {name=l114 lab=VDDP}
C {lab_pin.sym} 830 -300 0 0 {name=l115 lab=EN}
C {lab_pin.sym} 870 -270 0 0 {name=l116 lab=Y3B}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -300 0 0 {name=MPH3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -330 0 0 {name=l117 lab=VDDP}
C {lab_pin.sym} 970 -300 0 0 {name=l118 lab=VDDP}
C {lab_pin.sym} 930 -300 0 0 {name=l119 lab=A1}
C {lab_pin.sym} 970 -270 0 0 {name=l120 lab=Y3B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -300 0 0 {name=MPL3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -330 0 0 {name=l121 lab=VDDP}
C {lab_pin.sym} 1070 -300 0 0 {name=l122 lab=VDDP}
C {lab_pin.sym} 1030 -300 0 0 {name=l123 lab=A0}
C {lab_pin.sym} 1070 -270 0 0 {name=l124 lab=Y3B}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 0 0 0 {name=MNE3 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -30 0 0 {name=l125 lab=Y3B}
C {lab_pin.sym} 870 0 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 830 0 0 0 {name=l127 lab=EN}
C {lab_pin.sym} 870 30 0 0 {name=l128 lab=S3E}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 150 0 0 {name=MNH3 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 120 0 0 {name=l129 lab=S3E}
C {lab_pin.sym} 870 150 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 830 150 0 0 {name=l131 lab=A1}
C {lab_pin.sym} 870 180 0 0 {name=l132 lab=S3H}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 300 0 0 {name=MNL3 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 270 0 0 {name=l133 lab=S3H}
C {lab_pin.sym} 870 300 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 830 300 0 0 {name=l135 lab=A0}
C {lab_pin.sym} 870 330 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -300 0 0 {name=MPY3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -330 0 0 {name=l137 lab=VDDP}
C {lab_pin.sym} 1170 -300 0 0 {name=l138 lab=VDDP}
C {lab_pin.sym} 1130 -300 0 0 {name=l139 lab=Y3B}
C {lab_pin.sym} 1170 -270 0 0 {name=l140 lab=Y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=MNY3 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 0 {name=l141 lab=Y3}
C {lab_pin.sym} 1170 0 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1130 0 0 0 {name=l143 lab=Y3B}
C {lab_pin.sym} 1170 30 0 0 {name=l144 lab=VSS}
T {Address inverters 1.5/1.0: each drives two NAND3 inputs, off the EN path} -1100 -420 0 0 0.15 0.15 {}
T {NAND3 N 1.8, P 0.9: stage effort 4.1 into the output inverter; EN on top, it arrives last} -500 -440 0 0 0.15 0.15 {}
T {Output inverter P 3.2, N 1.3: stage effort 3.6 into 4 row drivers and 30 um of wire} -500 -420 0 0 0.15 0.15 {}
T {P wider for the rising select edge} -500 -400 0 0 0.15 0.15 {}
C {ipin.sym} -1300 -500 0 0 {name=p1 lab=A0}
C {ipin.sym} -1300 -480 0 0 {name=p2 lab=A1}
C {ipin.sym} -1300 -460 0 0 {name=p3 lab=EN}
C {opin.sym} -1300 -440 0 0 {name=p4 lab=Y0}
C {opin.sym} -1300 -420 0 0 {name=p5 lab=Y1}
C {opin.sym} -1300 -400 0 0 {name=p6 lab=Y2}
C {opin.sym} -1300 -380 0 0 {name=p7 lab=Y3}
C {iopin.sym} -1300 -360 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -1300 -340 0 0 {name=p9 lab=VSS}
