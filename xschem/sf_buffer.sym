v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vrb dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {in} -55 -26 0 0 0.2 0.2 {}
T {out} 55 -26 0 1 0.2 0.2 {}
T {vrb} -55 14 0 0 0.2 0.2 {}
T {vbn} -55 34 0 0 0.2 0.2 {}
T {vdd} 4 -48 0 0 0.2 0.2 {}
T {vss} 4 36 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
