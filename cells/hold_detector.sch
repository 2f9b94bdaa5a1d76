v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPS l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} -180 -100 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} -180 -70 0 0 {name=l4 lab=SENSE}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l5 lab=SENSE}
C {lab_pin.sym} -220 100 0 0 {name=l6 lab=VDDP}
C {lab_pin.sym} -180 100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -180 130 0 0 {name=l8 lab=VSS}
T {MPS 0.15/20: the detector draws at most 43 nA, at ff_hot with VDDP 0.8 V under VDDA 1.32 V} -330 -200 0 0 0.15 0.15 {}
T {MPS pulls SENSE up once VDDP is below about 0.25 V (fast) to 0.5 V (slow, cold)} -330 -180 0 0 0.15 0.15 {}
T {MNS 0.3/0.13: holds SENSE near VSS while VDDP is up} -330 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPF l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=SENSE_B}
C {lab_pin.sym} 120 -100 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 120 -70 0 0 {name=l12 lab=SENSE}
T {MPF 0.15/4: feedback, 110 to 150 mV of hysteresis; HOLD releases below 0.63 V of VDDP at every corner} 0 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=SENSE}
C {lab_pin.sym} 420 -100 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 420 -70 0 0 {name=l16 lab=SENSE_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=SENSE_B}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=SENSE}
C {lab_pin.sym} 420 100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 130 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 680 -100 0 0 {name=l22 lab=SENSE_B}
C {lab_pin.sym} 720 -100 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 720 -70 0 0 {name=l24 lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l25 lab=HOLD}
C {lab_pin.sym} 680 100 0 0 {name=l26 lab=SENSE_B}
C {lab_pin.sym} 720 100 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 720 130 0 0 {name=l28 lab=VSS}
T {MP1, MN1 and MP2 as inv_x1; MP2 drives the 38 hold gates, their line and CH} 350 170 0 0 0.15 0.15 {}
T {MN2 0.15/1 weak: CH's charge leaves VDDA over about 50 ns when HOLD releases, 25 uA at most over 10 ns} 350 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CH model=cap_cmim w=26.0e-6 l=26.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 1000 30 0 0 {name=l30 lab=HOLD}
T {CH 26 x 26 um MIM, 1.0 pF: HOLD follows VDDA while VDDA ramps, before MPS can conduct} 900 80 0 0 0.15 0.15 {}
T {(about 0.4 V of VDDA at the fast corners, 0.6 V at the cold ones), 15 times the HOLD line's load} 900 100 0 0 0.15 0.15 {}
C {capa.sym} -100 300 0 0 {name=CW_SENSE m=1 value="\{0.15f*10*cwire\}"}
C {lab_pin.sym} -100 270 0 0 {name=l31 lab=SENSE}
C {lab_pin.sym} -100 330 0 0 {name=l32 lab=VSS}
C {capa.sym} 100 300 0 0 {name=CW_SENSE_B m=1 value="\{0.15f*10*cwire\}"}
C {lab_pin.sym} 100 270 0 0 {name=l33 lab=SENSE_B}
C {lab_pin.sym} 100 330 0 0 {name=l34 lab=VSS}
T {10 um wire on each internal node} -100 360 0 0 0.15 0.15 {}
C {opin.sym} -400 -300 0 0 {name=p1 lab=HOLD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
