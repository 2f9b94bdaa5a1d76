v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=mid}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=Y}
C {lab_pin.sym} -20 -60 2 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {MPA 1.2/0.13: twice inv_x1 PMOS for the two-high stack} 60 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=mid}
C {lab_pin.sym} -20 -160 2 0 {name=l7 lab=B}
C {lab_pin.sym} 20 -160 0 0 {name=l8 lab=VDD}
T {MPB 1.2/0.13: twice inv_x1 PMOS} 60 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 20 90 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 60 2 0 {name=l11 lab=A}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=VSS}
T {MNA 0.3/0.13: as inv_x1 NMOS, parallel pair} 60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 200 2 0 {name=l15 lab=B}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {MNB 0.3/0.13: as inv_x1 NMOS} 60 190 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=B}
C {opin.sym} 300 -300 0 0 {name=p3 lab=Y}
C {iopin.sym} 300 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} 300 -260 0 0 {name=p5 lab=VSS}
