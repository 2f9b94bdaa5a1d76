v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {predecoder.sym} 0 0 0 0 {name=xpre}
C {lab_pin.sym} -80 10 2 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -80 30 2 0 {name=l2 lab=VDDP}
C {lab_pin.sym} -80 50 2 0 {name=l3 lab=CLK}
C {lab_pin.sym} 80 10 0 0 {name=l4 lab=RY0}
C {lab_pin.sym} 80 30 0 0 {name=l5 lab=RY1}
C {lab_pin.sym} 80 50 0 0 {name=l6 lab=RY2}
C {lab_pin.sym} 80 70 0 0 {name=l7 lab=P1R}
C {lab_pin.sym} 80 90 0 0 {name=l8 lab=VDDP}
C {lab_pin.sym} 80 110 0 0 {name=l9 lab=VSS}
T {Replica predecode: address tied to line 3, enabled by CLK like the gated predecoder} -80 -60 0 0 0.15 0.15 {}
C {row_driver.sym} 400 0 0 0 {name=xrow}
C {lab_pin.sym} 320 10 2 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 320 30 2 0 {name=l11 lab=P1R}
C {lab_pin.sym} 320 50 2 0 {name=l191 lab=HOLD}
C {lab_pin.sym} 480 10 0 0 {name=l12 lab=WLR}
C {lab_pin.sym} 480 30 0 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 480 50 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 480 70 0 0 {name=l15 lab=VSS}
C {row_driver.sym} 400 150 0 0 {name=xrowload1}
C {lab_pin.sym} 320 160 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} 320 180 2 0 {name=l17 lab=P1R}
C {lab_pin.sym} 320 200 2 0 {name=l192 lab=HOLD}
C {lab_pin.sym} 480 160 0 0 {name=l18 lab=WLD1}
C {lab_pin.sym} 480 180 0 0 {name=l19 lab=VDDP}
C {lab_pin.sym} 480 200 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 480 220 0 0 {name=l21 lab=VSS}
C {row_driver.sym} 400 300 0 0 {name=xrowload2}
C {lab_pin.sym} 320 310 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 320 330 2 0 {name=l23 lab=P1R}
C {lab_pin.sym} 320 350 2 0 {name=l193 lab=HOLD}
C {lab_pin.sym} 480 310 0 0 {name=l24 lab=WLD2}
C {lab_pin.sym} 480 330 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 480 350 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 480 370 0 0 {name=l27 lab=VSS}
C {row_driver.sym} 400 450 0 0 {name=xrowload3}
C {lab_pin.sym} 320 460 2 0 {name=l28 lab=VSS}
C {lab_pin.sym} 320 480 2 0 {name=l29 lab=P1R}
C {lab_pin.sym} 320 500 2 0 {name=l194 lab=HOLD}
C {lab_pin.sym} 480 460 0 0 {name=l30 lab=WLD3}
C {lab_pin.sym} 480 480 0 0 {name=l31 lab=VDDP}
C {lab_pin.sym} 480 500 0 0 {name=l32 lab=VDDA}
C {lab_pin.sym} 480 520 0 0 {name=l33 lab=VSS}
T {Three idle row drivers load P1R like a predecode line} 320 560 0 0 0.15 0.15 {}
C {capa.sym} 250 300 0 0 {name=CW_P1R m=1 value="\{0.15f*30*cwire\}"}
C {lab_pin.sym} 250 270 0 0 {name=l34 lab=P1R}
C {lab_pin.sym} 250 330 0 0 {name=l35 lab=VSS}
T {30 um predecode line} 280 290 0 0 0.15 0.15 {}
C {bitcell.sym} 800 0 0 0 {name=xcell0}
C {lab_pin.sym} 880 10 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 880 30 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 720 10 2 0 {name=l38 lab=WLR}
C {lab_pin.sym} 880 50 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 880 70 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 880 90 0 0 {name=lsub0 lab=VSS}
C {bitcell.sym} 1000 0 0 0 {name=xcell1}
C {lab_pin.sym} 1080 10 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1080 30 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 920 10 2 0 {name=l43 lab=WLR}
C {lab_pin.sym} 1080 50 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1080 70 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1080 90 0 0 {name=lsub1 lab=VSS}
C {bitcell.sym} 1200 0 0 0 {name=xcell2}
C {lab_pin.sym} 1280 10 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1280 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 10 2 0 {name=l48 lab=WLR}
C {lab_pin.sym} 1280 50 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1280 70 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1280 90 0 0 {name=lsub2 lab=VSS}
C {bitcell.sym} 1400 0 0 0 {name=xcell3}
C {lab_pin.sym} 1480 10 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1480 30 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1320 10 2 0 {name=l53 lab=WLR}
C {lab_pin.sym} 1480 50 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1480 70 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1480 90 0 0 {name=lsub3 lab=VSS}
C {bitcell.sym} 800 150 0 0 {name=xcell4}
C {lab_pin.sym} 880 160 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 880 180 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 720 160 2 0 {name=l58 lab=WLR}
C {lab_pin.sym} 880 200 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 880 220 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 880 240 0 0 {name=lsub4 lab=VSS}
C {bitcell.sym} 1000 150 0 0 {name=xcell5}
C {lab_pin.sym} 1080 160 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1080 180 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 920 160 2 0 {name=l63 lab=WLR}
C {lab_pin.sym} 1080 200 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1080 220 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1080 240 0 0 {name=lsub5 lab=VSS}
C {bitcell.sym} 1200 150 0 0 {name=xcell6}
C {lab_pin.sym} 1280 160 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1280 180 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1120 160 2 0 {name=l68 lab=WLR}
C {lab_pin.sym} 1280 200 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1280 220 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1280 240 0 0 {name=lsub6 lab=VSS}
C {bitcell.sym} 1400 150 0 0 {name=xcell7}
C {lab_pin.sym} 1480 160 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1480 180 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1320 160 2 0 {name=l73 lab=WLR}
C {lab_pin.sym} 1480 200 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1480 220 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1480 240 0 0 {name=lsub7 lab=VSS}
C {bitcell.sym} 800 300 0 0 {name=xcell8}
C {lab_pin.sym} 880 310 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 880 330 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 720 310 2 0 {name=l78 lab=WLR}
C {lab_pin.sym} 880 350 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 880 370 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 880 390 0 0 {name=lsub8 lab=VSS}
C {bitcell.sym} 1000 300 0 0 {name=xcell9}
C {lab_pin.sym} 1080 310 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1080 330 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 920 310 2 0 {name=l83 lab=WLR}
C {lab_pin.sym} 1080 350 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1080 370 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1080 390 0 0 {name=lsub9 lab=VSS}
C {bitcell.sym} 1200 300 0 0 {name=xcell10}
C {lab_pin.sym} 1280 310 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1280 330 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1120 310 2 0 {name=l88 lab=WLR}
C {lab_pin.sym} 1280 350 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1280 370 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1280 390 0 0 {name=lsub10 lab=VSS}
C {bitcell.sym} 1400 300 0 0 {name=xcell11}
C {lab_pin.sym} 1480 310 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1480 330 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1320 310 2 0 {name=l93 lab=WLR}
C {lab_pin.sym} 1480 350 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1480 370 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1480 390 0 0 {name=lsub11 lab=VSS}
C {bitcell.sym} 800 450 0 0 {name=xcell12}
C {lab_pin.sym} 880 460 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 880 480 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 720 460 2 0 {name=l98 lab=WLR}
C {lab_pin.sym} 880 500 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 880 520 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 880 540 0 0 {name=lsub12 lab=VSS}
C {bitcell.sym} 1000 450 0 0 {name=xcell13}
C {lab_pin.sym} 1080 460 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1080 480 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 920 460 2 0 {name=l103 lab=WLR}
C {lab_pin.sym} 1080 500 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1080 520 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1080 540 0 0 {name=lsub13 lab=VSS}
C {bitcell.sym} 1200 450 0 0 {name=xcell14}
C {lab_pin.sym} 1280 460 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1280 480 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1120 460 2 0 {name=l108 lab=WLR}
C {lab_pin.sym} 1280 500 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1280 520 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1280 540 0 0 {name=lsub14 lab=VSS}
C {bitcell.sym} 1400 450 0 0 {name=xcell15}
C {lab_pin.sym} 1480 460 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1480 480 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1320 460 2 0 {name=l113 lab=WLR}
C {lab_pin.sym} 1480 500 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1480 520 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1480 540 0 0 {name=lsub15 lab=VSS}
T {Sixteen bitcells load WLR like a row. Their supply and bitlines are tied to VSS, so the replica row} 800 -90 0 0 0.15 0.15 {}
T {draws no read current (16 live cells would take about 11 pJ an access at tt). Load within 2% of a live row.} 800 -65 0 0 0.15 0.15 {}
C {inv_x1.sym} 0 800 0 0 {name=xclkd1}
C {lab_pin.sym} -80 810 2 0 {name=l116 lab=WLR}
C {lab_pin.sym} 80 810 0 0 {name=l117 lab=CLKDN}
C {lab_pin.sym} 80 830 0 0 {name=l118 lab=VDDP}
C {lab_pin.sym} 80 850 0 0 {name=l119 lab=VSS}
C {inv_x4.sym} 200 800 0 0 {name=xclkd2}
C {lab_pin.sym} 120 810 2 0 {name=l120 lab=CLKDN}
C {lab_pin.sym} 280 810 0 0 {name=l121 lab=CLKD}
C {lab_pin.sym} 280 830 0 0 {name=l122 lab=VDDP}
C {lab_pin.sym} 280 850 0 0 {name=l123 lab=VSS}
C {inv_x1.sym} 0 1000 0 0 {name=xrdinv}
C {lab_pin.sym} -80 1010 2 0 {name=l124 lab=RD}
C {lab_pin.sym} 80 1010 0 0 {name=l125 lab=RDN}
C {lab_pin.sym} 80 1030 0 0 {name=l126 lab=VDDP}
C {lab_pin.sym} 80 1050 0 0 {name=l127 lab=VSS}
C {level_shifter.sym} 200 1000 0 0 {name=xrdls}
C {lab_pin.sym} 120 1010 2 0 {name=l128 lab=RD}
C {lab_pin.sym} 120 1030 2 0 {name=l129 lab=RDN}
C {lab_pin.sym} 120 1050 2 0 {name=l195 lab=HOLD}
C {lab_pin.sym} 280 1010 0 0 {name=l130 lab=RDA}
C {lab_pin.sym} 280 1030 0 0 {name=l131 lab=RDAB}
C {lab_pin.sym} 280 1050 0 0 {name=l132 lab=VDDA}
C {lab_pin.sym} 280 1070 0 0 {name=l133 lab=VSS}
C {inv_x1.sym} 400 1000 0 0 {name=xrdbuf}
C {lab_pin.sym} 320 1010 2 0 {name=l196 lab=RDAB}
C {lab_pin.sym} 480 1010 0 0 {name=l197 lab=RDG}
C {lab_pin.sym} 480 1030 0 0 {name=l198 lab=VDDA}
C {lab_pin.sym} 480 1050 0 0 {name=l199 lab=VSS}
T {The gate is taken from RDA, whose fall through the NMOS stops sense enable at once when a write follows a read;} 120 1110 0 0 0.15 0.15 {}
T {xrdbuf, its output left open, gives RDAB the same load, so HOLD sets the shifter at power-up} 120 1130 0 0 0.15 0.15 {}
C {inv_x1.sym} 0 1300 0 0 {name=xdly1}
C {lab_pin.sym} -80 1310 2 0 {name=l134 lab=WLR}
C {lab_pin.sym} 80 1310 0 0 {name=l135 lab=D1}
C {lab_pin.sym} 80 1330 0 0 {name=l136 lab=VDDA}
C {lab_pin.sym} 80 1350 0 0 {name=l137 lab=VSS}
C {inv_x1.sym} 200 1300 0 0 {name=xdly2}
C {lab_pin.sym} 120 1310 2 0 {name=l138 lab=D1}
C {lab_pin.sym} 280 1310 0 0 {name=l139 lab=D2}
C {lab_pin.sym} 280 1330 0 0 {name=l140 lab=VDDA}
C {lab_pin.sym} 280 1350 0 0 {name=l141 lab=VSS}
C {inv_x1.sym} 400 1300 0 0 {name=xdly3}
C {lab_pin.sym} 320 1310 2 0 {name=l142 lab=D2}
C {lab_pin.sym} 480 1310 0 0 {name=l143 lab=D3}
C {lab_pin.sym} 480 1330 0 0 {name=l144 lab=VDDA}
C {lab_pin.sym} 480 1350 0 0 {name=l145 lab=VSS}
C {inv_x1.sym} 600 1300 0 0 {name=xdly4}
C {lab_pin.sym} 520 1310 2 0 {name=l146 lab=D3}
C {lab_pin.sym} 680 1310 0 0 {name=l147 lab=DLY}
C {lab_pin.sym} 680 1330 0 0 {name=l148 lab=VDDA}
C {lab_pin.sym} 680 1350 0 0 {name=l149 lab=VSS}
C {nand2_x1.sym} 0 1500 0 0 {name=xgate}
C {lab_pin.sym} -80 1510 2 0 {name=l150 lab=DLY}
C {lab_pin.sym} -80 1530 2 0 {name=l151 lab=RDA}
C {lab_pin.sym} 80 1510 0 0 {name=l152 lab=SAEN}
C {lab_pin.sym} 80 1530 0 0 {name=l153 lab=VDDA}
C {lab_pin.sym} 80 1550 0 0 {name=l154 lab=VSS}
C {inv_x4.sym} 200 1500 0 0 {name=xsae}
C {lab_pin.sym} 120 1510 2 0 {name=l155 lab=SAEN}
C {lab_pin.sym} 280 1510 0 0 {name=l156 lab=SAE}
C {lab_pin.sym} 280 1530 0 0 {name=l157 lab=VDDA}
C {lab_pin.sym} 280 1550 0 0 {name=l158 lab=VSS}
C {nor2_x1.sym} 200 1650 0 0 {name=xsaeb1}
C {lab_pin.sym} 120 1660 2 0 {name=l159 lab=D3}
C {lab_pin.sym} 120 1680 2 0 {name=l200 lab=SAEN}
T {SAE_B falls one gate after SAE rises, and rises from D3, one inverter before DLY falls,} 120 1740 0 0 0.15 0.15 {}
T {so the output stage is released before SAE falls and the sense nodes reconnect} 120 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 1660 0 0 {name=l160 lab=SAEM}
C {lab_pin.sym} 280 1680 0 0 {name=l161 lab=VDDA}
C {lab_pin.sym} 280 1700 0 0 {name=l162 lab=VSS}
C {inv_x4.sym} 400 1650 0 0 {name=xsaeb2}
C {lab_pin.sym} 320 1660 2 0 {name=l163 lab=SAEM}
C {lab_pin.sym} 480 1660 0 0 {name=l164 lab=SAE_B}
C {lab_pin.sym} 480 1680 0 0 {name=l165 lab=VDDA}
C {lab_pin.sym} 480 1700 0 0 {name=l166 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=RD}
C {opin.sym} -200 -300 0 0 {name=p3 lab=SAE}
C {opin.sym} -200 -280 0 0 {name=p4 lab=SAE_B}
C {opin.sym} -200 -260 0 0 {name=p5 lab=CLKD}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=HOLD}
C {iopin.sym} -200 -240 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -200 -200 0 0 {name=p8 lab=VSS}
