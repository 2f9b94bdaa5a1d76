v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNL l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=WBL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DWB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MNL, MNR 3.0/0.13: pull WBL and the bitline low through the write pass with a 0.8 V gate} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNR l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=WBLB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=DW}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=DW}
C {ipin.sym} -700 -370 0 0 {name=p2 lab=DWB}
C {opin.sym} -700 -340 0 0 {name=p3 lab=WBL}
C {opin.sym} -700 -310 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -700 -280 0 0 {name=p5 lab=VSS}
