v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPU1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDDA}
T {PU 0.15/0.25: long and narrow, weak for the sf_cold write at 0.8/1.32 V and low leakage} 40 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.081p ad=0.058p ps=0.84u pd=0.71u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {PD 0.30/0.13: cell ratio 1.5 for read SNM at VDDA 1.08 V} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MPG1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.058p ad=0.059p ps=0.71u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} -220 0 0 0 {name=l10 lab=WL}
C {lab_pin.sym} -180 30 0 0 {name=l11 lab=Q}
C {lab_pin.sym} -180 0 0 0 {name=l12 lab=VSS}
T {PG 0.20/0.13: minimum length because a longer NMOS leaks more, and 0.15 um would be stronger by the narrow-width effect} -160 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPU2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MPD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.081p ad=0.058p ps=0.84u pd=0.71u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 620 130 0 0 {name=l19 lab=VSSA}
C {lab_pin.sym} 620 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MPG2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.058p ad=0.059p ps=0.71u pd=0.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VSS}
T {Junctions of the drawn cell, gate edges in the perimeters. BL, VSSA and VDDA diffusions are shared with the mirrored row,} -450 300 0 0 0.15 0.15 {}
T {so each cell takes half; Q's NMOS diffusion is split evenly between MPG and MPD.} -450 325 0 0 0.15 0.15 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=WL}
C {opin.sym} -600 -270 0 0 {name=p2 lab=BL}
C {opin.sym} -600 -240 0 0 {name=p3 lab=BLB}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=VSSA}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=VSS}
