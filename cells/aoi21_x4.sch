v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=m}
C {lab_pin.sym} -20 -200 2 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {MPA 2.4/0.13: parallel pair, then C in series} 60 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPB l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l6 lab=m}
C {lab_pin.sym} 380 -200 2 0 {name=l7 lab=B}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDD}
T {MPB 2.4/0.13: as MPA} 460 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPC l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l9 lab=m}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=Y}
C {lab_pin.sym} -20 -60 2 0 {name=l11 lab=C}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=VDD}
T {MPC 2.4/0.13: rising Y is never the timed edge} 60 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 20 90 0 0 {name=l14 lab=n}
C {lab_pin.sym} -20 60 2 0 {name=l15 lab=A}
C {lab_pin.sym} 20 60 0 0 {name=l16 lab=VSS}
T {MNA 2.4/0.13: two-high stack with the drive of inv_x4} 60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNB l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=n}
C {lab_pin.sym} 20 190 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 160 2 0 {name=l19 lab=B}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=VSS}
T {MNB 2.4/0.13: as MNA, B is the static input} 60 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNC l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 420 90 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 380 60 2 0 {name=l23 lab=C}
C {lab_pin.sym} 420 60 0 0 {name=l24 lab=VSS}
T {MNC 1.2/0.13: single device, as inv_x4} 460 50 0 0 0.15 0.15 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=C}
C {opin.sym} 300 -400 0 0 {name=p4 lab=Y}
C {iopin.sym} 300 -380 0 0 {name=p5 lab=VDD}
C {iopin.sym} 300 -360 0 0 {name=p6 lab=VSS}
T {Y = not (A and B or C)} -300 -460 0 0 0.2 0.2 {}
