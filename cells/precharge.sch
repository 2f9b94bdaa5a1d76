v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {MPL, MPR 0.6/0.13: restore a fully discharged bitline to within 50 mV in 0.7 ns at ss_cold} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PCH_B}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=MPEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 130 200 0 0 {name=l10 lab=PCH_B}
C {lab_pin.sym} 170 230 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 170 200 0 0 {name=l12 lab=VDDA}
T {MPEQ 0.3/0.13: equalize, half the pull-up width} 190 150 0 0 0.15 0.15 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=PCH_B}
C {opin.sym} -700 -370 0 0 {name=p2 lab=BL}
C {opin.sym} -700 -340 0 0 {name=p3 lab=BLB}
C {iopin.sym} -700 -310 0 0 {name=p4 lab=VDDA}
