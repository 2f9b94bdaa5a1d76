v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPS l=24u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} -180 -100 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} -180 -70 0 0 {name=l4 lab=SENSE}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l5 lab=SENSE}
C {lab_pin.sym} -220 100 0 0 {name=l6 lab=VDDP}
C {lab_pin.sym} -180 100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -180 130 0 0 {name=l8 lab=VSS}
T {MPS 0.15/24: the detector draws at most 46 nA, at ff_hot with VDDP 0.8 V under VDDA 1.32 V} -330 -200 0 0 0.15 0.15 {}
T {MPS pulls SENSE up once VDDP is below about 0.23 V (fast) to 0.49 V (slow, cold)} -330 -180 0 0 0.15 0.15 {}
T {MNS 0.3/0.13: holds SENSE near VSS while VDDP is up} -330 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPF l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=SENSE_B}
C {lab_pin.sym} 120 -100 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 120 -70 0 0 {name=l12 lab=SENSE}
T {MPF 0.15/4: feedback, 130 to 160 mV of hysteresis on SENSE} 0 -200 0 0 0.15 0.15 {}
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
T {MP1, MN1 as inv_x1} 350 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 680 -100 0 0 {name=l22 lab=HELD_B}
C {lab_pin.sym} 720 -100 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 720 -70 0 0 {name=l24 lab=HELD}
T {MPH 0.3/0.5: keeps HELD up against the reset's leakage at ff_hot while VDDP is at 0 V} 600 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNR1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l29 lab=HELD}
C {lab_pin.sym} 680 100 0 0 {name=l30 lab=VDDP}
C {lab_pin.sym} 720 100 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 720 130 0 0 {name=l32 lab=RESET_MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MNR2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l33 lab=RESET_MID}
C {lab_pin.sym} 680 250 0 0 {name=l34 lab=SENSE_B}
C {lab_pin.sym} 720 250 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 720 280 0 0 {name=l36 lab=VSS}
T {MNR1, MNR2 3/0.13: release only with VDDP up and SENSE low, 25 mV of VDDP after SENSE at ff_hot;} 600 330 0 0 0.15 0.15 {}
T {VDDP at 0 V keeps this path off through a VDDA ramp, whatever SENSE_B does there} 600 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPHB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=HELD}
C {lab_pin.sym} 1020 -100 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 1020 -70 0 0 {name=l40 lab=HELD_B}
T {MPHB 1/0.5: raises HELD_B and MCHB within about 10 ns on release} 900 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNHB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l41 lab=HELD_B}
C {lab_pin.sym} 980 100 0 0 {name=l42 lab=HELD}
C {lab_pin.sym} 1020 100 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 130 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MNSET l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l45 lab=HELD_B}
C {lab_pin.sym} 980 250 0 0 {name=l46 lab=SENSE}
C {lab_pin.sym} 1020 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 280 0 0 {name=l48 lab=VSS}
T {MNHB 0.3/0.13, MNSET 0.5/0.13: short and narrow, because at ff_hot they leak 2 and 3.5 nA while HELD_B is high} 900 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=MCHB l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 980 450 0 0 {name=l50 lab=HELD_B}
C {lab_pin.sym} 1020 450 0 0 {name=l51 lab=VDDP}
C {lab_pin.sym} 1020 480 0 0 {name=l52 lab=VDDP}
T {MCHB 10/10, well on VDDP: about 230 fF in depletion holds HELD_B, and with it MP2's gate, near VDDP's 0 V} 900 520 0 0 0.15 0.15 {}
T {through a VDDA ramp; with VDDP up it stays near depletion, so it takes little charge and leaks picoamperes} 900 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MP2 l=0.5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1280 -100 0 0 {name=l54 lab=HELD_B}
C {lab_pin.sym} 1320 -100 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 1320 -70 0 0 {name=l56 lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MN2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l57 lab=HOLD}
C {lab_pin.sym} 1280 100 0 0 {name=l58 lab=HELD_B}
C {lab_pin.sym} 1320 100 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1320 130 0 0 {name=l60 lab=VSS}
T {MP2 6/0.5: carries HOLD with VDDA from 0.4 to 0.45 V at the cold corners of a 2 us ramp;} 1200 -200 0 0 0.15 0.15 {}
T {L 0.5 conducts more than 0.13 at low VDDA and leaks a tenth as much at ff_hot} 1200 -180 0 0 0.15 0.15 {}
T {MN2 0.15/1 weak: bounds the crowbar current while HELD_B moves} 1200 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 1580 -100 0 0 {name=l70 lab=SENSE_B}
C {lab_pin.sym} 1620 -100 0 0 {name=l71 lab=VDDA}
C {lab_pin.sym} 1620 -70 0 0 {name=l72 lab=HOLD}
T {MPD 1/0.5: raises HOLD as soon as SENSE trips, before the latch and MCHB follow;} 1500 -240 0 0 0.15 0.15 {}
T {without it a loss of VDDP at ss_cold left a wordline open for 53 ns} 1500 -220 0 0 0.15 0.15 {}
C {capa.sym} -100 300 0 0 {name=CW_SENSE m=1 value="\{0.15f*10*cwire\}"}
C {lab_pin.sym} -100 270 0 0 {name=l61 lab=SENSE}
C {lab_pin.sym} -100 330 0 0 {name=l62 lab=VSS}
C {capa.sym} 100 300 0 0 {name=CW_SENSE_B m=1 value="\{0.15f*10*cwire\}"}
C {lab_pin.sym} 100 270 0 0 {name=l63 lab=SENSE_B}
C {lab_pin.sym} 100 330 0 0 {name=l64 lab=VSS}
C {capa.sym} 300 300 0 0 {name=CW_HELD m=1 value="\{0.15f*10*cwire\}"}
C {lab_pin.sym} 300 270 0 0 {name=l65 lab=HELD}
C {lab_pin.sym} 300 330 0 0 {name=l66 lab=VSS}
C {capa.sym} 500 300 0 0 {name=CW_HELD_B m=1 value="\{0.15f*10*cwire\}"}
C {lab_pin.sym} 500 270 0 0 {name=l67 lab=HELD_B}
C {lab_pin.sym} 500 330 0 0 {name=l68 lab=VSS}
T {10 um wire on each internal node} -100 360 0 0 0.15 0.15 {}
C {opin.sym} -400 -300 0 0 {name=p1 lab=HOLD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
