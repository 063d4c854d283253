v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_core: main (_m) and dummy (_d) cascode common-source gain stages of roapeak.
Feedback Rf holds each drain at one VGS of M1, so RD carries (vdd - VGS)/RD; a PMOS share adds current below M2.
Main and dummy are identical; the dummy's input sees a cap_cmim equal to photodiode and pad.} -560 -560 0 0 0.4 0.4 {}
T {M1 (input), per stage 2 halves of 60u/0.13u, 12 fingers of 5 um:
120 um at 1.44 mA (0.77 mA through RD and M2, 0.67 mA from the share) puts M1 at gm/ID 12.5 (gm 18 mS, VGS 0.55 V at tt);
the halves of main and dummy are interdigitated ABBA in the layout (common centroid).} -560 -420 0 0 0.3 0.3 {}
T {M2 (cascode), 160u/0.13u, 32 fingers: carries only RD's 0.77 mA, so its saturation voltage stays low;
it takes M1's drain-gate Miller capacitance off the input node.} -560 -320 0 0 0.3 0.3 {}
T {RD 4u x 12u rppd, 796 ohm: sets RD's part of the stage current from the headroom vdd - VGS;
with the 57 nH coil it sets the peaking network's damping. 4 um wide for 1 mA (0.25 mA/um).} -560 -240 0 0 0.3 0.3 {}
T {Rf 1u x 13.2u rppd, 3.48 kohm: transimpedance Rf A'/(1 + A') with A' = gm (RD || Rf) = 11.7 at tt.
rppd rather than rsil: 170 ppm/K keeps the gain flat over -40 to 125 C.} -560 -160 0 0 0.3 0.3 {}
T {MSM, MSD (PMOS share) 100u/0.5u, 8 fingers, on vbp from bias: 25 Iref (0.67 mA at tt) into x.
Iref rises 1.9x from cold to hot (constant gm), so the share adds gm where the stage is slowest and keeps
that current off RD. At x rather than out its drain capacitance sits on the cascode's low-impedance node.} -560 -90 0 0 0.3 0.3 {}
C {iopin.sym} -520 40 0 0 {name=p1 lab=in_m}
C {iopin.sym} -520 70 0 0 {name=p2 lab=fb_m}
C {iopin.sym} -520 100 0 0 {name=p3 lab=out_m}
C {iopin.sym} -520 130 0 0 {name=p4 lab=lx_m}
C {iopin.sym} -520 160 0 0 {name=p5 lab=in_d}
C {iopin.sym} -520 190 0 0 {name=p6 lab=fb_d}
C {iopin.sym} -520 220 0 0 {name=p7 lab=out_d}
C {iopin.sym} -520 250 0 0 {name=p8 lab=lx_d}
C {iopin.sym} -520 280 0 0 {name=p9 lab=vcas}
C {iopin.sym} -520 310 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M1MA l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l1 lab=x_m}
C {lab_pin.sym} -220 300 0 0 {name=l2 lab=in_m}
C {lab_pin.sym} -180 330 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -180 300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 300 0 0 {name=M1MB l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 270 0 1 {name=l5 lab=x_m}
C {lab_pin.sym} -60 300 0 0 {name=l6 lab=in_m}
C {lab_pin.sym} -20 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 180 0 0 {name=M2M l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 150 0 1 {name=l9 lab=out_m}
C {lab_pin.sym} -140 180 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} -100 210 0 1 {name=l11 lab=x_m}
C {lab_pin.sym} -100 180 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} -120 40 0 0 {name=RDM w=4u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 10 0 1 {name=l13 lab=lx_m}
C {lab_pin.sym} -120 70 0 1 {name=l14 lab=out_m}
C {sg13g2_pr/rppd.sym} 40 40 0 0 {name=RFM w=1u l=13.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 10 0 1 {name=l15 lab=out_m}
C {lab_pin.sym} 40 70 0 1 {name=l16 lab=fb_m}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 300 0 0 {name=M1DA l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l21 lab=x_d}
C {lab_pin.sym} 340 300 0 0 {name=l22 lab=in_d}
C {lab_pin.sym} 380 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M1DB l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l25 lab=x_d}
C {lab_pin.sym} 500 300 0 0 {name=l26 lab=in_d}
C {lab_pin.sym} 540 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 180 0 0 {name=M2D l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 150 0 1 {name=l29 lab=out_d}
C {lab_pin.sym} 420 180 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 460 210 0 1 {name=l31 lab=x_d}
C {lab_pin.sym} 460 180 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 440 40 0 0 {name=RDD w=4u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 10 0 1 {name=l33 lab=lx_d}
C {lab_pin.sym} 440 70 0 1 {name=l34 lab=out_d}
C {sg13g2_pr/rppd.sym} 600 40 0 0 {name=RFD w=1u l=13.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 10 0 1 {name=l35 lab=out_d}
C {lab_pin.sym} 600 70 0 1 {name=l36 lab=fb_d}
C {iopin.sym} -520 340 0 0 {name=p11 lab=vbp}
C {iopin.sym} -520 370 0 0 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 180 0 0 {name=MSM l=0.5u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 150 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 120 180 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 160 210 0 1 {name=l19 lab=x_m}
C {lab_pin.sym} 160 180 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 180 0 0 {name=MSD l=0.5u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 680 180 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 720 210 0 1 {name=l39 lab=x_d}
C {lab_pin.sym} 720 180 0 1 {name=l40 lab=vdd}
T {MKM (ambient sink), sg13_hv_nmos 20u/0.5u, 2 fingers sharing the drain, gate vk from alc: pulls the ambient
photocurrent out of in_m so that Rf carries no DC. Thick oxide for its threshold: a thin-oxide sink at ff 125 C still
carries 0.4 uA with its gate at 0 V and 3.7 uA at the 0.1 V that the integrator can pull vk down to, which Rf turns
into 12 mV at out_m in the dark; this one carries 1.5 nA there. 20u for 200 uA at slow_cold with vk at 0.97 V, the
integrator's top at 1.14 V; 9.5 fF on in_m. MKD, its copy on in_d, has its gate on vss: off, it matches the capacitance.} 900 -560 0 0 0.3 0.3 {}
T {Clamp, one per input, matched main to dummy. Two npn13G2 (Nx = 1 each) from the input to vss sink the overload; their base b
is fed from the input by MPC (10u/0.13u, 2 fingers), whose gate vcl sits one PMOS knee below a replica of M1's gate voltage
(alc, whose replica MRP is 6u, so MPC idles at 10/6 of MRS's current, 0.26 to 0.47 uA at 125 C, into RBC (rhigh 0.5u x 18u,
49 kohm): b sits at 10 to 25 mV and the npn are off, with no diode leakage at 125 C. A rise of about 0.15 V at the input
turns MPC on and b follows the input, so the npn hold it near 1.05 V with 5 mA. Two npn rather than one: one alone holds
5 mA only at 1.17 V at -40 C hbt wcs (above vdd). MPC is 10u wide so that b charges within the 0.3 ns edge: with 6u the
extracted core's input peaked at 1.167 V at slow_hot. About 13 fF on each input (npn 5 fF, MPC 8 fF).} 900 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MKM l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l100 lab=in_m}
C {lab_pin.sym} 980 100 0 0 {name=l101 lab=vk}
C {lab_pin.sym} 1020 130 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 100 0 0 {name=MKD l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 70 0 1 {name=l104 lab=in_d}
C {lab_pin.sym} 1140 100 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1180 130 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1180 100 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 260 0 0 {name=MPCM l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l108 lab=in_m}
C {lab_pin.sym} 980 260 0 0 {name=l109 lab=vcl}
C {lab_pin.sym} 1020 290 0 1 {name=l110 lab=b_m}
C {lab_pin.sym} 1020 260 0 1 {name=l111 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1120 260 0 0 {name=QCMA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 230 0 1 {name=l112 lab=in_m}
C {lab_pin.sym} 1100 260 0 0 {name=l113 lab=b_m}
C {lab_pin.sym} 1140 290 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1140 260 0 1 {name=l115 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 260 0 0 {name=QCMB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 230 0 1 {name=l116 lab=in_m}
C {lab_pin.sym} 1220 260 0 0 {name=l117 lab=b_m}
C {lab_pin.sym} 1260 290 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1260 260 0 1 {name=l119 lab=vss}
C {sg13g2_pr/rhigh.sym} 1080 400 0 0 {name=RBCM w=0.5e-6 l=18e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 370 0 1 {name=l120 lab=b_m}
C {lab_pin.sym} 1080 430 0 1 {name=l121 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MPCD l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l122 lab=in_d}
C {lab_pin.sym} 1380 260 0 0 {name=l123 lab=vcl}
C {lab_pin.sym} 1420 290 0 1 {name=l124 lab=b_d}
C {lab_pin.sym} 1420 260 0 1 {name=l125 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1520 260 0 0 {name=QCDA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1540 230 0 1 {name=l126 lab=in_d}
C {lab_pin.sym} 1500 260 0 0 {name=l127 lab=b_d}
C {lab_pin.sym} 1540 290 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1540 260 0 1 {name=l129 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1640 260 0 0 {name=QCDB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1660 230 0 1 {name=l130 lab=in_d}
C {lab_pin.sym} 1620 260 0 0 {name=l131 lab=b_d}
C {lab_pin.sym} 1660 290 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1660 260 0 1 {name=l133 lab=vss}
C {sg13g2_pr/rhigh.sym} 1480 400 0 0 {name=RBCD w=0.5e-6 l=18e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 370 0 1 {name=l134 lab=b_d}
C {lab_pin.sym} 1480 430 0 1 {name=l135 lab=vss}
C {iopin.sym} -520 400 0 0 {name=p13 lab=vk}
C {iopin.sym} -520 430 0 0 {name=p14 lab=vcl}
