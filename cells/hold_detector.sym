v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="scripts/make_symbol.py hold_detector HOLD VDDP VDDA VSS --outputs HOLD"
}
V {}
S {}
E {}
B 4 -60 -10 60 90 {}
B 5 77.5 7.5 82.5 12.5 {name=HOLD dir=out}
B 5 77.5 27.5 82.5 32.5 {name=VDDP dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=VDDA dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
L 4 60 10 80 10 {}
T {HOLD} 55 5 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {VDDP} 55 25 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
T {VDDA} 55 45 0 1 0.15 0.15 {}
L 4 60 70 80 70 {}
T {VSS} 55 65 0 1 0.15 0.15 {}
T {@symname} 0 95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}
