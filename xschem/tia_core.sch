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
