v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="scripts/make_symbol.py aoi21_x4 A B C Y VDD VSS --outputs Y"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=B dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=C dir=in}
B 5 77.5 7.5 82.5 12.5 {name=Y dir=out}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
L 4 -80 10 -60 10 {}
T {A} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {B} -55 25 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {C} -55 45 0 0 0.15 0.15 {}
L 4 60 10 80 10 {}
T {Y} 55 5 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
T {VDD} 55 25 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
T {VSS} 55 45 0 1 0.15 0.15 {}
T {@symname} 0 75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}
