* demo, extracted by Magic
.subckt demo in out bias vss vdd
X0 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 vss in out vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 out bias vdd vdd sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
X6 vdd bias out vdd sg13_lv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u
+ w=3u l=0.5u pre_layout=0
X7 out bias vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X8 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X9 out in vss rppd l=10u w=1u
X10 vdd out vss npn13G2 Nx=1
Cw0 in vss 1.5e-15
Cw1 out in 2.2e-17
Rfloat0 net_1 0 1e15
.ends demo
