v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 -120 80 -100 80 {}
L 4 0 130 0 150 {}
L 4 -120 100 -100 100 {}
L 4 0 -150 0 -130 {}
L 4 100 80 120 80 {}
L 4 100 100 120 100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=in_m dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=fb_m dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=out_m dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=lx_m dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=in_d dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=fb_d dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=out_d dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=lx_d dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=vcas dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=vbp dir=inout}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=vk dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=vcl dir=inout}
T {in_m} -95 -106 0 0 0.2 0.2 {}
T {fb_m} -95 -86 0 0 0.2 0.2 {}
T {out_m} 95 -106 0 1 0.2 0.2 {}
T {lx_m} 95 -86 0 1 0.2 0.2 {}
T {in_d} -95 -26 0 0 0.2 0.2 {}
T {fb_d} -95 -6 0 0 0.2 0.2 {}
T {out_d} 95 -26 0 1 0.2 0.2 {}
T {lx_d} 95 -6 0 1 0.2 0.2 {}
T {vcas} -95 74 0 0 0.2 0.2 {}
T {vss} 4 116 0 0 0.2 0.2 {}
T {vbp} -95 94 0 0 0.2 0.2 {}
T {vdd} 4 -128 0 0 0.2 0.2 {}
T {vk} 95 74 0 1 0.2 0.2 {}
T {vcl} 95 94 0 1 0.2 0.2 {}
T {@symname} -30 40 0 0 0.25 0.25 {}
T {@name} 105 -150 0 0 0.2 0.2 {}
