v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=Y}
C {lab_pin.sym} -20 -60 2 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {MP 2.4/0.13: four times inv_x1, two fingers} 60 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 20 90 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 60 2 0 {name=l7 lab=A}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
T {MN 1.2/0.13: four times inv_x1 for line drivers} 60 50 0 0 0.15 0.15 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} 300 -300 0 0 {name=p2 lab=Y}
C {iopin.sym} 300 -280 0 0 {name=p3 lab=VDD}
C {iopin.sym} 300 -260 0 0 {name=p4 lab=VSS}
