v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPS l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=QI}
C {lab_pin.sym} -20 -60 2 0 {name=l3 lab=SO}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDDP}
T {MPS 0.8/0.13: set pull-up, SO swings to VDDA so it only gains overdrive} 60 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} 20 -170 0 0 {name=l6 lab=QI}
C {lab_pin.sym} -20 -200 2 0 {name=l7 lab=QBI}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VDDP}
T {MPF 0.8/0.13: same as MPS, latch feedback} 60 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNS l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=QI}
C {lab_pin.sym} 20 90 0 0 {name=l10 lab=ns}
C {lab_pin.sym} -20 60 2 0 {name=l11 lab=SO}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
T {MNS 0.8/0.13: equal to MNR so SO and SOB load the sense amplifier alike} 60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=ns}
C {lab_pin.sym} 20 190 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 160 2 0 {name=l15 lab=QBI}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=VSS}
T {MNF 0.8/0.13: series pair sized for the Y fall in the set path} 60 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPR l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 620 -30 0 0 {name=l18 lab=QBI}
C {lab_pin.sym} 580 -60 2 0 {name=l19 lab=SOB}
C {lab_pin.sym} 620 -60 0 0 {name=l20 lab=VDDP}
T {MPR 0.8/0.13: mirror of MPS} 660 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPG l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 620 -170 0 0 {name=l22 lab=QBI}
C {lab_pin.sym} 580 -200 2 0 {name=l23 lab=QI}
C {lab_pin.sym} 620 -200 0 0 {name=l24 lab=VDDP}
T {MPG 0.8/0.13: mirror of MPF} 660 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNR l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=QBI}
C {lab_pin.sym} 620 90 0 0 {name=l26 lab=nr}
C {lab_pin.sym} 580 60 2 0 {name=l27 lab=SOB}
C {lab_pin.sym} 620 60 0 0 {name=l28 lab=VSS}
T {MNR 0.8/0.13: mirror of MNS} 660 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNG l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l29 lab=nr}
C {lab_pin.sym} 620 190 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 580 160 2 0 {name=l31 lab=QI}
C {lab_pin.sym} 620 160 0 0 {name=l32 lab=VSS}
T {MNG 0.8/0.13: mirror of MNF} 660 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MPQ l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 1220 -30 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 1180 -60 2 0 {name=l35 lab=QBI}
C {lab_pin.sym} 1220 -60 0 0 {name=l36 lab=VDDP}
T {MPQ 2.4/0.13: Q rise into inv_1 and 50 um of wire, 0.7 ns from SO at ss_cold 0.8 V} 1260 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNQ l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 1220 90 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1180 60 2 0 {name=l39 lab=QBI}
C {lab_pin.sym} 1220 60 0 0 {name=l40 lab=VSS}
T {MNQ 1.2/0.13: half of MPQ for equal edges at VDDP 0.8 V} 1260 50 0 0 0.15 0.15 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=SO}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=SOB}
C {opin.sym} 300 -400 0 0 {name=p3 lab=Q}
C {iopin.sym} 300 -380 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 300 -360 0 0 {name=p5 lab=VSS}
T {SR latch of two NAND2, set by SO low and reset by SOB low} -300 -460 0 0 0.2 0.2 {}
