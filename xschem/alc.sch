v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alc: ambient-light cancellation of roapeak. Each drain is low-passed (RL, CL), the OTA (MA, MB, MLA, MLB, MT)
integrates lp_d - lp_m onto CINT, and vk drives the sink MKM in tia_core: light lowers out_m, so vk rises until
MKM carries the ambient photocurrent and Rf carries none. alc_en low, or a bias that has not started, holds vk at vss.
vcl, the clamps' gate in tia_core, comes from a replica of M1's gate voltage one PMOS knee down.} -560 -760 0 0 0.4 0.4 {}
T {RL rhigh 0.5u x 29.4u (80 kohm at 27 C) and CL cap_cmim 25.8u x 25.8u (1.0 pF): 2 MHz, three times the loop's crossing
at 200 uA cold, so the loop keeps about 60 deg of margin; the 80 kohm end is all out_m sees of the loop at 1 GHz.} -560 -640 0 0 0.3 0.3 {}
T {OTA. MA, MB 20u/2u, weak inversion at 0.1 uA each (gm 2.3 uS at 125 C, 3.9 uS at -40 C); 40 um2 each for a pair offset
of about 0.7 mV sigma. MA (gate lp_d) sits on the diode side, so vk rises when out_m falls below out_d. MLA, MLB 4u/8u PMOS
mirror, moderate inversion, so its mismatch reaches the input scaled down by gm_p/gm_n. The pair's sources sit at 0.2 to
0.25 V over the inputs' 0.40 to 0.65 V, so the tail MT (4u/2u, 0.2 uA, deep weak inversion, saturated above 0.1 V)
keeps its current at every corner.} -560 -570 0 0 0.3 0.3 {}
T {CINT cap_cmim 49u x 49u (3.6 pF): the integrator's unity frequency gm/(2 pi CINT) is 100 kHz at 125 C, above the 75 kHz
that the return to dark needs within 20 us (the sink's gm falls with its current, so the last millivolts take 1/t).
The OTA's output cannot fall below its tail node (0.15 to 0.3 V), a floor just under MKM's threshold, so vk climbs
only 0.1 to 0.3 V before the sink conducts.} -560 -470 0 0 0.3 0.3 {}
T {Tail bias. MBN 0.5u/4u on vbn (1/16 of the 2u/1u unit, 1.6 uA at tt) into the PMOS diode MBP1 4u/1u; MBP2 0.5u/1u
mirrors 1/8 of it (0.2 uA) into MTB, MT's diode.} -560 -390 0 0 0.3 0.3 {}
T {Hold. MEN pulls vk to vss when alc_en is low (inverter MIP, MIN). MST pulls vk to vss while the bias is dead:
MSTP (0.15u/10u, about 0.5 uA) holds nst high until vbn lets MSTN (the 2u/1u unit) sink more. Both pull-downs are
0.5u/2u, so that their off current at 125 C stays a few nA against the OTA's 0.1 uA.} -560 -330 0 0 0.3 0.3 {}
T {vcl. MRB (1u/0.5u on vbp, 1/100 of a share, 6.7 uA at tt) feeds MRN, a 0.5u/0.13u diode at about M1's current
density, so na follows M1's gate voltage. MRP, a copy of the clamp's MPC, stands between na and vcl and carries
MRS's 30 to 80 nA (0.15u/4u on na), so vcl = na - VSG(MRP): at the input's idle voltage MPC carries about that
current. CVG cap_cmim 10u x 10u (150 fF) holds vcl through an overload edge.} -560 -260 0 0 0.3 0.3 {}

C {iopin.sym} -520 30 0 0 {name=p1 lab=out_m}
C {iopin.sym} -520 60 0 0 {name=p2 lab=out_d}
C {iopin.sym} -520 90 0 0 {name=p3 lab=vk}
C {iopin.sym} -520 120 0 0 {name=p4 lab=vcl}
C {iopin.sym} -520 150 0 0 {name=p5 lab=alc_en}
C {iopin.sym} -520 180 0 0 {name=p6 lab=vbn}
C {iopin.sym} -520 210 0 0 {name=p7 lab=vbp}
C {iopin.sym} -520 240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -520 270 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rhigh.sym} -200 100 0 0 {name=RLM w=0.5e-6 l=29.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 1 {name=l1 lab=out_m}
C {lab_pin.sym} -200 130 0 1 {name=l2 lab=lp_m}
C {sg13g2_pr/cap_cmim.sym} -120 100 0 0 {name=CLM model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 70 0 1 {name=l3 lab=lp_m}
C {lab_pin.sym} -120 130 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rhigh.sym} -200 240 0 0 {name=RLD w=0.5e-6 l=29.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 210 0 1 {name=l5 lab=out_d}
C {lab_pin.sym} -200 270 0 1 {name=l6 lab=lp_d}
C {sg13g2_pr/cap_cmim.sym} -120 240 0 0 {name=CLD model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 210 0 1 {name=l7 lab=lp_d}
C {lab_pin.sym} -120 270 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 0 {name=MA l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 210 0 1 {name=l9 lab=da}
C {lab_pin.sym} 20 240 0 0 {name=l10 lab=lp_d}
C {lab_pin.sym} 60 270 0 1 {name=l11 lab=tl}
C {lab_pin.sym} 60 240 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MB l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l13 lab=vk}
C {lab_pin.sym} 180 240 0 0 {name=l14 lab=lp_m}
C {lab_pin.sym} 220 270 0 1 {name=l15 lab=tl}
C {lab_pin.sym} 220 240 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 100 0 0 {name=MLA l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l18 lab=da}
C {lab_pin.sym} 60 130 0 1 {name=l19 lab=da}
C {lab_pin.sym} 60 100 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MLB l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=da}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=vk}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 380 0 0 {name=MT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 350 0 1 {name=l25 lab=tl}
C {lab_pin.sym} 100 380 0 0 {name=l26 lab=vt}
C {lab_pin.sym} 140 410 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 140 380 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 240 0 0 {name=CINT model=cap_cmim w=49e-6 l=49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l29 lab=vk}
C {lab_pin.sym} 320 270 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 380 0 0 {name=MBN l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 350 0 1 {name=l31 lab=pb}
C {lab_pin.sym} 420 380 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 460 410 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 460 380 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 100 0 0 {name=MBP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 460 130 0 1 {name=l37 lab=pb}
C {lab_pin.sym} 460 100 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MBP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 620 130 0 1 {name=l41 lab=vt}
C {lab_pin.sym} 620 100 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=MTB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l43 lab=vt}
C {lab_pin.sym} 580 380 0 0 {name=l44 lab=vt}
C {lab_pin.sym} 620 410 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 380 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 380 0 0 {name=MEN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 350 0 1 {name=l47 lab=vk}
C {lab_pin.sym} 740 380 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 780 410 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 780 380 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 100 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 900 100 0 0 {name=l52 lab=alc_en}
C {lab_pin.sym} 940 130 0 1 {name=l53 lab=enb}
C {lab_pin.sym} 940 100 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 240 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 210 0 1 {name=l55 lab=enb}
C {lab_pin.sym} 900 240 0 0 {name=l56 lab=alc_en}
C {lab_pin.sym} 940 270 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 940 240 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 380 0 0 {name=MST l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 350 0 1 {name=l59 lab=vk}
C {lab_pin.sym} 1060 380 0 0 {name=l60 lab=nst}
C {lab_pin.sym} 1100 410 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1100 380 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=MSTP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1260 130 0 1 {name=l65 lab=nst}
C {lab_pin.sym} 1260 100 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 240 0 0 {name=MSTN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l67 lab=nst}
C {lab_pin.sym} 1220 240 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1260 270 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1260 240 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MRB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l72 lab=vbp}
C {lab_pin.sym} 1420 130 0 1 {name=l73 lab=na}
C {lab_pin.sym} 1420 100 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 1 {name=l75 lab=na}
C {lab_pin.sym} 1380 380 0 0 {name=l76 lab=na}
C {lab_pin.sym} 1420 410 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1420 380 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 240 0 0 {name=MRP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l79 lab=na}
C {lab_pin.sym} 1540 240 0 0 {name=l80 lab=vcl}
C {lab_pin.sym} 1580 270 0 1 {name=l81 lab=vcl}
C {lab_pin.sym} 1580 240 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 380 0 0 {name=MRS l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l83 lab=vcl}
C {lab_pin.sym} 1540 380 0 0 {name=l84 lab=na}
C {lab_pin.sym} 1580 410 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1580 380 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 380 0 0 {name=CVG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 350 0 1 {name=l87 lab=vcl}
C {lab_pin.sym} 1700 410 0 1 {name=l88 lab=vss}
