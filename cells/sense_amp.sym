v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="scripts/make_symbol.py sense_amp RBL RBLB SAE SAE_B SO SOB VDDA VSS --outputs RBL RBLB SO SOB"
}
V {}
S {}
E {}
B 4 -60 -10 60 130 {}
B 5 77.5 7.5 82.5 12.5 {name=RBL dir=out}
B 5 77.5 27.5 82.5 32.5 {name=RBLB dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=SAE dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=SAE_B dir=in}
B 5 77.5 47.5 82.5 52.5 {name=SO dir=out}
B 5 77.5 67.5 82.5 72.5 {name=SOB dir=out}
B 5 77.5 87.5 82.5 92.5 {name=VDDA dir=inout}
B 5 77.5 107.5 82.5 112.5 {name=VSS dir=inout}
L 4 -80 10 -60 10 {}
T {SAE} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {SAE_B} -55 25 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {RBL} 55 5 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {RBLB} 55 25 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
T {SO} 55 45 0 1 0.15 0.15 {}
L 4 60 70 80 70 {}
T {SOB} 55 65 0 1 0.15 0.15 {}
L 4 60 90 80 90 {}
T {VDDA} 55 85 0 1 0.15 0.15 {}
L 4 60 110 80 110 {}
T {VSS} 55 105 0 1 0.15 0.15 {}
T {@symname} 0 135 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}
