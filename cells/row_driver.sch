v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MPN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -100 0 0 {name=MPN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=MNN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 250 0 0 {name=MNN0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -580 -100 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} -620 -100 0 0 {name=l3 lab=P0}
C {lab_pin.sym} -580 -70 0 0 {name=l4 lab=RST}
C {lab_pin.sym} -430 -130 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} -430 -100 0 0 {name=l6 lab=VDDP}
C {lab_pin.sym} -470 -100 0 0 {name=l7 lab=P1}
C {lab_pin.sym} -430 -70 0 0 {name=l8 lab=RST}
C {lab_pin.sym} -580 70 0 0 {name=l9 lab=RST}
C {lab_pin.sym} -620 100 0 0 {name=l10 lab=P1}
C {lab_pin.sym} -580 100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -580 130 0 0 {name=l12 lab=NANDS}
C {lab_pin.sym} -580 220 0 0 {name=l13 lab=NANDS}
C {lab_pin.sym} -620 250 0 0 {name=l14 lab=P0}
C {lab_pin.sym} -580 250 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -580 280 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP1 l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2 l=0.5u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MNS1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=MNS0 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNR l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} -180 -100 0 0 {name=l18 lab=VDDA}
C {lab_pin.sym} -220 -100 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} -180 -70 0 0 {name=l20 lab=OUTB}
C {lab_pin.sym} 220 -130 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 220 -100 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 180 -100 0 0 {name=l23 lab=OUTB}
C {lab_pin.sym} 220 -70 0 0 {name=l24 lab=OUT}
C {lab_pin.sym} -180 70 0 0 {name=l25 lab=OUTB}
C {lab_pin.sym} -220 100 0 0 {name=l26 lab=P1}
C {lab_pin.sym} -180 100 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -180 130 0 0 {name=l28 lab=SETS}
C {lab_pin.sym} -180 220 0 0 {name=l29 lab=SETS}
C {lab_pin.sym} -220 250 0 0 {name=l30 lab=P0}
C {lab_pin.sym} -180 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -180 280 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 220 70 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 180 100 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 220 100 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPW l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNW l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 520 -100 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 480 -100 0 0 {name=l39 lab=OUTB}
C {lab_pin.sym} 520 -70 0 0 {name=l40 lab=WL}
C {lab_pin.sym} 520 70 0 0 {name=l41 lab=WL}
C {lab_pin.sym} 480 100 0 0 {name=l42 lab=OUTB}
C {lab_pin.sym} 520 100 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 520 130 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MNH l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 180 250 0 0 {name=l46 lab=HOLD}
C {lab_pin.sym} 220 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 220 280 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNHB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=OUTB}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l52 lab=VSS}
T {NAND2 on VDDP: P 0.8, N 0.8 in series; drives MNR, off the select path} -700 -200 0 0 0.15 0.15 {}
T {P1 on top: the select edge finds SETS already at VSS} -700 320 0 0 0.15 0.15 {}
T {PU 0.22/0.5 as in level_shifter} -330 -180 0 0 0.15 0.15 {}
T {MNS 3.0/0.13 in series: same current as MNR at sf_cold 0.8/1.32 V} -330 320 0 0 0.15 0.15 {}
T {MNR 1.6/0.13 as the level_shifter pull-down} 100 170 0 0 0.15 0.15 {}
T {MNH 1.0/0.13 as in level_shifter: resets OUT, so WL falls, while HOLD is high} 100 320 0 0 0.15 0.15 {}
T {MNHB: off twin of MNH on OUTB} -100 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MNWH l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l53 lab=WL}
C {lab_pin.sym} 480 250 0 0 {name=l54 lab=HOLD}
C {lab_pin.sym} 520 250 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 520 280 0 0 {name=l56 lab=VSS}
T {MNWH 2.0/0.13: holds WL low early in a VDDA ramp, while OUTB still lags VDDA and MPW would follow it} 420 320 0 0 0.15 0.15 {}
T {WL inverter 2.4/3.0: PMOS for the wordline rise at ss, 1.32 V, -40 C; NMOS 3.0 holds an idle row} 420 -180 0 0 0.15 0.15 {}
T {within 4 mV of VSS while the precharge refills the 16 bitlines that cross it (1.5 let 8 mV through)} 420 -160 0 0 0.15 0.15 {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=P0}
C {ipin.sym} -800 -280 0 0 {name=p2 lab=P1}
C {opin.sym} 800 -300 0 0 {name=p3 lab=WL}
C {ipin.sym} -800 -260 0 0 {name=p7 lab=HOLD}
C {iopin.sym} 800 -280 0 0 {name=p4 lab=VDDP}
C {iopin.sym} 800 -260 0 0 {name=p5 lab=VDDA}
C {iopin.sym} 800 -240 0 0 {name=p6 lab=VSS}
