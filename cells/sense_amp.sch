v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=RBL}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=SN}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDA}
T {MPI, MPIB 0.6/0.13: isolation, cut off while SAE is high} 40 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPIB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=RBLB}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=SNB}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPL l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=SNB}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=SN}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VDDA}
T {MPL, MPLB 0.6/0.30: W*L 0.18 um2 for offset} 40 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPLB l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=SN}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=SNB}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNL l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=SN}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=SNB}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=VSS}
T {MNL, MNLB 1.0/0.30: W*L 0.3 um2 for offset} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNLB l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=SNB}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=SN}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=VSS}
T {MNT 2.0/0.13: tail, SAE to SO in about 0.2 ns at ss_cold} 240 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPE0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 780 -300 0 0 {name=l30 lab=SAE_B}
C {lab_pin.sym} 820 -270 0 0 {name=l31 lab=PSO}
C {lab_pin.sym} 820 -300 0 0 {name=l32 lab=VDDA}
T {SO = SNB or SAE_B: high until SAE_B falls, also while a write pulls RBL down} 840 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MPD0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l33 lab=PSO}
C {lab_pin.sym} 780 -150 0 0 {name=l34 lab=SNB}
C {lab_pin.sym} 820 -120 0 0 {name=l35 lab=NSO}
C {lab_pin.sym} 820 -150 0 0 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=MND0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 0 {name=l37 lab=NSO}
C {lab_pin.sym} 780 50 0 0 {name=l38 lab=SNB}
C {lab_pin.sym} 820 80 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 50 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=MNE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 0 {name=l41 lab=NSO}
C {lab_pin.sym} 980 50 0 0 {name=l42 lab=SAE_B}
C {lab_pin.sym} 1020 80 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 50 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 780 250 0 0 {name=l46 lab=NSO}
C {lab_pin.sym} 820 280 0 0 {name=l47 lab=SO}
C {lab_pin.sym} 820 250 0 0 {name=l48 lab=VDDA}
T {SO, SOB drivers into the output latch} 840 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNO0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=SO}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=NSO}
C {lab_pin.sym} 820 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1380 -300 0 0 {name=l54 lab=SAE_B}
C {lab_pin.sym} 1420 -270 0 0 {name=l55 lab=PSOB}
C {lab_pin.sym} 1420 -300 0 0 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l57 lab=PSOB}
C {lab_pin.sym} 1380 -150 0 0 {name=l58 lab=SN}
C {lab_pin.sym} 1420 -120 0 0 {name=l59 lab=NSOB}
C {lab_pin.sym} 1420 -150 0 0 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 50 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 0 {name=l61 lab=NSOB}
C {lab_pin.sym} 1380 50 0 0 {name=l62 lab=SN}
C {lab_pin.sym} 1420 80 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 50 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 50 0 0 {name=MNE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 0 {name=l65 lab=NSOB}
C {lab_pin.sym} 1580 50 0 0 {name=l66 lab=SAE_B}
C {lab_pin.sym} 1620 80 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 50 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 250 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 1380 250 0 0 {name=l70 lab=NSOB}
C {lab_pin.sym} 1420 280 0 0 {name=l71 lab=SOB}
C {lab_pin.sym} 1420 250 0 0 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l73 lab=SOB}
C {lab_pin.sym} 1380 400 0 0 {name=l74 lab=NSOB}
C {lab_pin.sym} 1420 430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l76 lab=VSS}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=SAE}
C {ipin.sym} -700 -370 0 0 {name=p2 lab=SAE_B}
C {opin.sym} -700 -340 0 0 {name=p3 lab=RBL}
C {opin.sym} -700 -310 0 0 {name=p4 lab=RBLB}
C {opin.sym} -700 -280 0 0 {name=p5 lab=SO}
C {opin.sym} -700 -250 0 0 {name=p6 lab=SOB}
C {iopin.sym} -700 -220 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -700 -190 0 0 {name=p8 lab=VSS}
C {capa.sym} -400 600 0 0 {name=CW_SN m=1 value="\{0.15f*4*cwire\}"}
C {lab_pin.sym} -400 570 0 0 {name=l77 lab=SN}
C {lab_pin.sym} -400 630 0 0 {name=l78 lab=VSS}
C {capa.sym} -250 600 0 0 {name=CW_SNB m=1 value="\{0.15f*4*cwire\}"}
C {lab_pin.sym} -250 570 0 0 {name=l79 lab=SNB}
C {lab_pin.sym} -250 630 0 0 {name=l80 lab=VSS}
C {capa.sym} -100 600 0 0 {name=CW_TAIL m=1 value="\{0.15f*2*cwire\}"}
C {lab_pin.sym} -100 570 0 0 {name=l81 lab=TAIL}
C {lab_pin.sym} -100 630 0 0 {name=l82 lab=VSS}
T {4 um of wire on each latch node and 2 um on the tail} -400 680 0 0 0.15 0.15 {}
