v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vcas dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=vrb dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vbn dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vbp dir=inout}
T {vdd} 4 -68 0 0 0.2 0.2 {}
T {vss} 4 56 0 0 0.2 0.2 {}
T {vcas} 55 -46 0 1 0.2 0.2 {}
T {vrb} 55 -26 0 1 0.2 0.2 {}
T {vbn} 55 -6 0 1 0.2 0.2 {}
T {vbp} 55 14 0 1 0.2 0.2 {}
T {@symname} -50 -5 0 0 0.25 0.25 {}
T {@name} 65 -90 0 0 0.2 0.2 {}
