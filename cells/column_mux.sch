v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CSR_B}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=RBL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {MPR, MPRB 0.6/0.13: read pass, passes the precharge level and the split to the amplifier} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPRB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CSR_B}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=RBLB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l9 lab=BL}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=CSW}
C {lab_pin.sym} 20 280 0 0 {name=l11 lab=WBL}
C {lab_pin.sym} 20 250 0 0 {name=l12 lab=VSS}
T {MNW, MNWB 2.0/0.13: write pass with a VDDP gate, sized with the driver for the sf_cold write at 0.8/1.32 V} 40 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MNWB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l13 lab=BLB}
C {lab_pin.sym} 280 250 0 0 {name=l14 lab=CSW}
C {lab_pin.sym} 320 280 0 0 {name=l15 lab=WBLB}
C {lab_pin.sym} 320 250 0 0 {name=l16 lab=VSS}
C {capa.sym} -300 450 0 0 {name=CW_BL m=1 value="\{0.15f*5*cwire\}"}
C {lab_pin.sym} -300 420 0 0 {name=l17 lab=BL}
C {lab_pin.sym} -300 480 0 0 {name=l18 lab=VSS}
C {capa.sym} -150 450 0 0 {name=CW_BLB m=1 value="\{0.15f*5*cwire\}"}
C {lab_pin.sym} -150 420 0 0 {name=l19 lab=BLB}
C {lab_pin.sym} -150 480 0 0 {name=l20 lab=VSS}
T {Bitline wire across the precharge and mux pitch, 5 um} -300 520 0 0 0.15 0.15 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=CSR_B}
C {ipin.sym} -700 -370 0 0 {name=p2 lab=CSW}
C {opin.sym} -700 -340 0 0 {name=p3 lab=BL}
C {opin.sym} -700 -310 0 0 {name=p4 lab=BLB}
C {opin.sym} -700 -280 0 0 {name=p5 lab=RBL}
C {opin.sym} -700 -250 0 0 {name=p6 lab=RBLB}
C {opin.sym} -700 -220 0 0 {name=p7 lab=WBL}
C {opin.sym} -700 -190 0 0 {name=p8 lab=WBLB}
C {iopin.sym} -700 -160 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -700 -130 0 0 {name=p10 lab=VSS}
