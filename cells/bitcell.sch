v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPU1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0285p ad=0.051p ps=0.53u pd=0.83u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDDA}
T {PU 0.15/0.25: long and narrow, weak for the sf_cold write at 0.8/1.32 V and low leakage} 40 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.057p ad=0.057p ps=0.68u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {PD 0.30/0.13: cell ratio 1.5 for read SNM at VDDA 1.08 V} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MPG1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.038p ad=0.038p ps=0.58u pd=0.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} -220 0 0 0 {name=l10 lab=WL}
C {lab_pin.sym} -180 30 0 0 {name=l11 lab=Q}
C {lab_pin.sym} -180 0 0 0 {name=l12 lab=VSS}
T {PG 0.20/0.13: minimum length because a longer NMOS leaks more, and 0.15 um would be stronger by the narrow-width effect} -160 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPU2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0285p ad=0.051p ps=0.53u pd=0.83u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MPD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.057p ad=0.057p ps=0.68u pd=0.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 620 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MPG2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.038p ad=0.038p ps=0.58u pd=0.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VSS}
C {capa.sym} -450 300 0 0 {name=CW_BL m=1 value="\{0.15f*1.8*cwire\}"}
C {lab_pin.sym} -450 270 0 0 {name=l25 lab=BL}
C {lab_pin.sym} -450 330 0 0 {name=l26 lab=VSS}
C {capa.sym} -300 300 0 0 {name=CW_BLB m=1 value="\{0.15f*1.8*cwire\}"}
C {lab_pin.sym} -300 270 0 0 {name=l27 lab=BLB}
C {lab_pin.sym} -300 330 0 0 {name=l28 lab=VSS}
C {capa.sym} -150 300 0 0 {name=CW_WL m=1 value="\{0.15f*4.0*cwire\}"}
C {lab_pin.sym} -150 270 0 0 {name=l29 lab=WL}
C {lab_pin.sym} -150 330 0 0 {name=l30 lab=VSS}
T {Wire per cell: bitlines 1.8 um (row pitch), wordline 4.0 um (column pitch)} -450 360 0 0 0.15 0.15 {}
T {Diffusion: Q, QB, BL, VSS and VDDA contacts shared, 0.19 um owned per side} -450 390 0 0 0.15 0.15 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=WL}
C {opin.sym} -600 -270 0 0 {name=p2 lab=BL}
C {opin.sym} -600 -240 0 0 {name=p3 lab=BLB}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=VSS}
