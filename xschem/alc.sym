v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=out_m dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=out_d dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=vk dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vcl dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=alc_en dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {out_m} -75 -64 0 0 0.2 0.2 {}
T {out_d} -75 -44 0 0 0.2 0.2 {}
T {vk} 75 -64 0 1 0.2 0.2 {}
T {vcl} 75 -44 0 1 0.2 0.2 {}
T {alc_en} -75 -24 0 0 0.2 0.2 {}
T {vbn} -75 -4 0 0 0.2 0.2 {}
T {vbp} -75 16 0 0 0.2 0.2 {}
T {vdd} 4 -78 0 0 0.2 0.2 {}
T {vss} 4 62 0 0 0.2 0.2 {}
T {@symname} -20 20 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
