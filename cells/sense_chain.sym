v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="scripts/make_symbol.py sense_chain CLK RD SAE SAE_B CLKD HOLD VDDP VDDA VSS --outputs SAE SAE_B CLKD"
}
V {}
S {}
E {}
B 4 -60 -10 60 130 {}
B 5 -82.5 7.5 -77.5 12.5 {name=CLK dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=RD dir=in}
B 5 77.5 7.5 82.5 12.5 {name=SAE dir=out}
B 5 77.5 27.5 82.5 32.5 {name=SAE_B dir=out}
B 5 77.5 47.5 82.5 52.5 {name=CLKD dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=HOLD dir=in}
B 5 77.5 67.5 82.5 72.5 {name=VDDP dir=inout}
B 5 77.5 87.5 82.5 92.5 {name=VDDA dir=inout}
B 5 77.5 107.5 82.5 112.5 {name=VSS dir=inout}
L 4 -80 10 -60 10 {}
T {CLK} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {RD} -55 25 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {HOLD} -55 45 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {SAE} 55 5 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {SAE_B} 55 25 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
T {CLKD} 55 45 0 1 0.15 0.15 {}
L 4 60 70 80 70 {}
T {VDDP} 55 65 0 1 0.15 0.15 {}
L 4 60 90 80 90 {}
T {VDDA} 55 85 0 1 0.15 0.15 {}
L 4 60 110 80 110 {}
T {VSS} 55 105 0 1 0.15 0.15 {}
T {@symname} 0 135 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}
