v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} -20 -60 2 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDDP}
T {MPE 0.6/0.13: local enable complement, drives two gates} 60 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 20 90 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 60 2 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
T {MNE 0.3/0.13: minimum for two gate loads} 60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=MPD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -190 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 520 -130 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 480 -160 2 0 {name=l11 lab=D}
C {lab_pin.sym} 520 -160 0 0 {name=l12 lab=VDDP}
T {MPD 1.2/0.13: stack of two, twice MNI for the PMOS} 560 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=MPI l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l13 lab=pd}
C {lab_pin.sym} 520 -30 0 0 {name=l14 lab=QN}
C {lab_pin.sym} 480 -60 2 0 {name=l15 lab=ENB}
C {lab_pin.sym} 520 -60 0 0 {name=l16 lab=VDDP}
T {MPI 1.2/0.13: clock device next to the storage node} 560 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MNI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l17 lab=QN}
C {lab_pin.sym} 520 90 0 0 {name=l18 lab=nd}
C {lab_pin.sym} 480 60 2 0 {name=l19 lab=EN}
C {lab_pin.sym} 520 60 0 0 {name=l20 lab=VSS}
T {MNI 0.6/0.13: stack of two, D to QN in one stage while open} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MND l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l21 lab=nd}
C {lab_pin.sym} 520 190 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 480 160 2 0 {name=l23 lab=D}
C {lab_pin.sym} 520 160 0 0 {name=l24 lab=VSS}
T {MND 0.6/0.13: as MNI} 560 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 1020 -130 0 0 {name=l26 lab=pf}
C {lab_pin.sym} 980 -160 2 0 {name=l27 lab=Q}
C {lab_pin.sym} 1020 -160 0 0 {name=l28 lab=VDDP}
T {MPB 0.6/0.13: weak keeper stack, never fights the input stage} 1060 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MPK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l29 lab=pf}
C {lab_pin.sym} 1020 -30 0 0 {name=l30 lab=QN}
C {lab_pin.sym} 980 -60 2 0 {name=l31 lab=EN}
C {lab_pin.sym} 1020 -60 0 0 {name=l32 lab=VDDP}
T {MPK 0.6/0.13: keeper clock device} 1060 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l33 lab=QN}
C {lab_pin.sym} 1020 90 0 0 {name=l34 lab=nf}
C {lab_pin.sym} 980 60 2 0 {name=l35 lab=ENB}
C {lab_pin.sym} 1020 60 0 0 {name=l36 lab=VSS}
T {MNK 0.3/0.13: keeper clock device} 1060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l37 lab=nf}
C {lab_pin.sym} 1020 190 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 980 160 2 0 {name=l39 lab=Q}
C {lab_pin.sym} 1020 160 0 0 {name=l40 lab=VSS}
T {MNB 0.3/0.13: weak keeper stack} 1060 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPQ l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 1520 -30 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 1480 -60 2 0 {name=l43 lab=QN}
C {lab_pin.sym} 1520 -60 0 0 {name=l44 lab=VDDP}
T {MPQ 1.2/0.13: Q into a predecoder or NAND2 input and the keeper} 1560 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=MNQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 1520 90 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1480 60 2 0 {name=l47 lab=QN}
C {lab_pin.sym} 1520 60 0 0 {name=l48 lab=VSS}
T {MNQ 0.6/0.13: half of MPQ} 1560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -60 0 0 {name=MPC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -90 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 2020 -30 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 1980 -60 2 0 {name=l51 lab=Q}
C {lab_pin.sym} 2020 -60 0 0 {name=l52 lab=VDDP}
T {MPC 1.2/0.13: QB with the same drive as Q} 2060 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=MNC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l53 lab=QB}
C {lab_pin.sym} 2020 90 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1980 60 2 0 {name=l55 lab=Q}
C {lab_pin.sym} 2020 60 0 0 {name=l56 lab=VSS}
T {MNC 0.6/0.13: half of MPC} 2060 50 0 0 0.15 0.15 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=EN}
C {opin.sym} 300 -400 0 0 {name=p3 lab=Q}
C {opin.sym} 300 -380 0 0 {name=p4 lab=QB}
C {iopin.sym} 300 -360 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 300 -340 0 0 {name=p6 lab=VSS}
T {Transparent while EN is high, clocked-inverter keeper holds while EN is low} -300 -460 0 0 0.2 0.2 {}
