v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP1 l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2 l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -180 -100 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} -220 -100 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} -180 -70 0 0 {name=l4 lab=OUTB}
C {lab_pin.sym} 220 -130 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 220 -100 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 180 -100 0 0 {name=l7 lab=OUTB}
C {lab_pin.sym} 220 -70 0 0 {name=l8 lab=OUT}
C {lab_pin.sym} -180 70 0 0 {name=l9 lab=OUTB}
C {lab_pin.sym} -220 100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} -180 100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -180 130 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 220 100 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNH l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=HOLD}
C {lab_pin.sym} 520 100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 520 130 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNHB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=OUTB}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 130 0 0 {name=l24 lab=VSS}
T {PU 0.22/0.5: pull-down 5x stronger at sf_cold 0.8/1.32 V, W*L 0.11 um2} -330 -180 0 0 0.15 0.15 {}
T {PD 1.6/0.13: W*L 0.21 um2; short L gives most current at equal area} -330 170 0 0 0.15 0.15 {}
T {MNH 1.0/0.13: resets a latched OUT while HOLD is high; 20x the PU current at sf_cold, VDDA 1.32 V} 400 170 0 0 0.15 0.15 {}
T {MNHB: off twin of MNH on OUTB, so both outputs carry the same load} 400 190 0 0 0.15 0.15 {}
C {ipin.sym} -400 -250 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -230 0 0 {name=p2 lab=INB}
C {opin.sym} 400 -250 0 0 {name=p3 lab=OUT}
C {opin.sym} 400 -230 0 0 {name=p4 lab=OUTB}
C {ipin.sym} -400 -210 0 0 {name=p5 lab=HOLD}
C {iopin.sym} 400 -190 0 0 {name=p6 lab=VDDA}
C {iopin.sym} 400 -170 0 0 {name=p7 lab=VSS}
