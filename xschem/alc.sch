v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alc: ambient-light cancellation of roapeak. Each drain is low-passed (RL, CL) and a two-stage Miller integrator
(MA, MB, MLA, MLB, MT; MCS, MSK; CINT, RZ) integrates lp_d - lp_m onto vk, the gate of the sink MKM in tia_core: light
lowers out_m, so vk rises until MKM carries the ambient photocurrent and Rf carries none. alc_en low, or a bias that
has not started, pulls vk to vss. With alc_en low under light, MCS still lifts vk against MEN, so the sink carries part
of the light. vcl, the clamps' gate in tia_core, comes from a replica of M1's gate voltage.} -560 -820 0 0 0.4 0.4 {}
T {RL rhigh 0.5u x 14.7u (40 kohm at 27 C) and CL cap_cmim 25.8u x 25.8u (1.0 pF): 4 MHz, well above the loop's crossing
(0.2 to 0.6 MHz at 100 uA); the 40 kohm end is all that out_m sees of the loop at 1 GHz.} -560 -700 0 0 0.3 0.3 {}
T {First stage. MA, MB 20u/2u, weak inversion at 0.1 to 0.2 uA each (gm 2.3 uS at 125 C), 40 um2 each for about 0.7 mV
of pair offset. MB (gate lp_d) drives o1 down when out_m falls below out_d, and MCS then lifts vk. MLA, MLB 2u/8u. The
pair's sources sit 0.2 to 0.25 V under the 0.40 to 0.65 V inputs, so the tail MT (4u/2u, deep weak inversion,
saturated above 0.1 V) keeps its current at every corner.} -560 -630 0 0 0.3 0.3 {}
T {Second stage. MCS 8u/2u on MSK's 1.6 uA (0.5u/4u on vbn) holds o1 at about the diode's voltage, so the first stage
works into a node that hardly moves: vk swings 0.35 to 0.5 V between dark and 100 uA (the thick-oxide sink), and a
single stage's output conductance turned that swing into 7 to 11 mV of error at out_m. CINT cap_cmim 49u x 49u (3.6 pF)
from vk to o1 through RZ: the integrator's unity frequency gm/(2 pi CINT) is 100 kHz at 125 C, above the 75 kHz that
the return to dark needs within 20 us. RZ rhigh 0.5u x 12u (33 kohm) moves the Miller zero into the left half plane.} -560 -540 0 0 0.3 0.3 {}
T {Floor. MFL (1u/1u) follows vfg, the gate voltage of MFA (thick oxide, 1u/1.45u, a scaled MKM) on MBP3's 15 nA plus
MFB's, so vk cannot fall more than a little below MKM's threshold: in the dark MKM carries about 10 nA, and light
lifts vk only 0.3 V before the sink conducts. MOC holds o1 no higher than a PMOS knee over r1, the voltage at which
MCS carries its diode MR1's current (80 nA), so the integrator does not wind up in the dark.} -560 -430 0 0 0.3 0.3 {}
T {Bias. MBN 0.5u/4u on vbn (1/16 of the 2u/1u unit, 1.6 uA at tt) into MBP1 4u/1u; MBP2 0.5u/1u gives the tail 0.2 uA
through MTB, MT's diode; MBP3 gives the floor 15 nA; MRC (0.15u/8u on vt) gives voc's knee.} -560 -340 0 0 0.3 0.3 {}
T {Hold. MEN pulls vk to vss when alc_en is low (inverter MIP, MIN), MST while the bias is dead: MSTP (0.15u/10u, about
0.5 uA) holds nst high until vbn lets MSTN (the 2u/1u unit) sink more. MFS, MFT pull vfg down with them, so the floor
does not fight the pull-down. All four are 0.5u/2u, so that their off current at 125 C stays a few nA.} -560 -280 0 0 0.3 0.3 {}
T {vcl. MRB (1u/0.5u on vbp, 1/100 of a share, 6.7 uA at tt) feeds MRN, a 0.5u/0.13u diode at about M1's current
density, so na follows M1's gate voltage. MRP (6u/0.13u, the clamp's MPC at 6/10 of its width) stands between na and
vcl and carries MRS's 0.16 to 0.3 uA (0.15u/4u on na), so vcl = na - VSG(MRP): at the input's idle voltage MPC carries
10/6 of that current, 0.26 uA at slow_hot and 0.45 uA at fast_hot. CVG cap_cmim 10u x 10u (150 fF) holds vcl through an overload edge.} -560 -210 0 0 0.3 0.3 {}

C {iopin.sym} -520 30 0 0 {name=p1 lab=out_m}
C {iopin.sym} -520 60 0 0 {name=p2 lab=out_d}
C {iopin.sym} -520 90 0 0 {name=p3 lab=vk}
C {iopin.sym} -520 120 0 0 {name=p4 lab=vcl}
C {iopin.sym} -520 150 0 0 {name=p5 lab=alc_en}
C {iopin.sym} -520 180 0 0 {name=p6 lab=vbn}
C {iopin.sym} -520 210 0 0 {name=p7 lab=vbp}
C {iopin.sym} -520 240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -520 270 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rhigh.sym} -200 100 0 0 {name=RLM w=0.5e-6 l=14.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 1 {name=l1 lab=out_m}
C {lab_pin.sym} -200 130 0 1 {name=l2 lab=lp_m}
C {sg13g2_pr/cap_cmim.sym} -120 100 0 0 {name=CLM model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 70 0 1 {name=l3 lab=lp_m}
C {lab_pin.sym} -120 130 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rhigh.sym} -200 240 0 0 {name=RLD w=0.5e-6 l=14.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 210 0 1 {name=l5 lab=out_d}
C {lab_pin.sym} -200 270 0 1 {name=l6 lab=lp_d}
C {sg13g2_pr/cap_cmim.sym} -120 240 0 0 {name=CLD model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 210 0 1 {name=l7 lab=lp_d}
C {lab_pin.sym} -120 270 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 0 {name=MA l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 210 0 1 {name=l9 lab=da}
C {lab_pin.sym} 20 240 0 0 {name=l10 lab=lp_m}
C {lab_pin.sym} 60 270 0 1 {name=l11 lab=tl}
C {lab_pin.sym} 60 240 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MB l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l13 lab=o1}
C {lab_pin.sym} 180 240 0 0 {name=l14 lab=lp_d}
C {lab_pin.sym} 220 270 0 1 {name=l15 lab=tl}
C {lab_pin.sym} 220 240 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 380 0 0 {name=MT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 350 0 1 {name=l17 lab=tl}
C {lab_pin.sym} 100 380 0 0 {name=l18 lab=vt}
C {lab_pin.sym} 140 410 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 140 380 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 100 0 0 {name=MLA l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l22 lab=da}
C {lab_pin.sym} 60 130 0 1 {name=l23 lab=da}
C {lab_pin.sym} 60 100 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MLB l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l26 lab=da}
C {lab_pin.sym} 220 130 0 1 {name=l27 lab=o1}
C {lab_pin.sym} 220 100 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=MCS l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 340 100 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 380 130 0 1 {name=l31 lab=vk}
C {lab_pin.sym} 380 100 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 380 0 0 {name=MSK l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 1 {name=l33 lab=vk}
C {lab_pin.sym} 340 380 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 380 410 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 380 380 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rhigh.sym} 520 100 0 0 {name=RZ w=0.5e-6 l=12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 70 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 520 130 0 1 {name=l38 lab=z}
C {sg13g2_pr/cap_cmim.sym} 520 240 0 0 {name=CINT model=cap_cmim w=49e-6 l=49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l39 lab=z}
C {lab_pin.sym} 520 270 0 1 {name=l40 lab=vk}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 380 0 0 {name=MBN l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 1 {name=l41 lab=pb}
C {lab_pin.sym} 820 380 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 860 410 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 860 380 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=MBP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 100 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 860 130 0 1 {name=l47 lab=pb}
C {lab_pin.sym} 860 100 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MBP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 1020 130 0 1 {name=l51 lab=vt}
C {lab_pin.sym} 1020 100 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=MTB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 1 {name=l53 lab=vt}
C {lab_pin.sym} 980 380 0 0 {name=l54 lab=vt}
C {lab_pin.sym} 1020 410 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 380 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 100 0 0 {name=MBP3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1140 100 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 1180 130 0 1 {name=l59 lab=vfg}
C {lab_pin.sym} 1180 100 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 240 0 0 {name=MFB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 210 0 1 {name=l61 lab=vfg}
C {lab_pin.sym} 1140 240 0 0 {name=l62 lab=vfg}
C {lab_pin.sym} 1180 270 0 1 {name=l63 lab=nf}
C {lab_pin.sym} 1180 240 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 380 0 0 {name=MFA l=1.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 350 0 1 {name=l65 lab=nf}
C {lab_pin.sym} 1140 380 0 0 {name=l66 lab=nf}
C {lab_pin.sym} 1180 410 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1180 380 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 240 0 0 {name=MFL l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 210 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1300 240 0 0 {name=l70 lab=vfg}
C {lab_pin.sym} 1340 270 0 1 {name=l71 lab=vk}
C {lab_pin.sym} 1340 240 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 380 0 0 {name=MFS l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 350 0 1 {name=l73 lab=vfg}
C {lab_pin.sym} 1300 380 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 1340 410 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1340 380 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MFT l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l77 lab=vfg}
C {lab_pin.sym} 1380 520 0 0 {name=l78 lab=nst}
C {lab_pin.sym} 1420 550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 100 0 0 {name=MR1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1540 100 0 0 {name=l82 lab=r1}
C {lab_pin.sym} 1580 130 0 1 {name=l83 lab=r1}
C {lab_pin.sym} 1580 100 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 240 0 0 {name=MR2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l85 lab=r1}
C {lab_pin.sym} 1540 240 0 0 {name=l86 lab=voc}
C {lab_pin.sym} 1580 270 0 1 {name=l87 lab=voc}
C {lab_pin.sym} 1580 240 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 380 0 0 {name=MRC l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 1 {name=l89 lab=voc}
C {lab_pin.sym} 1540 380 0 0 {name=l90 lab=vt}
C {lab_pin.sym} 1580 410 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1580 380 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 240 0 0 {name=MOC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 210 0 1 {name=l93 lab=o1}
C {lab_pin.sym} 1700 240 0 0 {name=l94 lab=voc}
C {lab_pin.sym} 1740 270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1740 240 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 380 0 0 {name=MEN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 350 0 1 {name=l97 lab=vk}
C {lab_pin.sym} 1860 380 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 1900 410 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1900 380 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 100 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 70 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2020 100 0 0 {name=l102 lab=alc_en}
C {lab_pin.sym} 2060 130 0 1 {name=l103 lab=enb}
C {lab_pin.sym} 2060 100 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 240 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 210 0 1 {name=l105 lab=enb}
C {lab_pin.sym} 2020 240 0 0 {name=l106 lab=alc_en}
C {lab_pin.sym} 2060 270 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2060 240 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 380 0 0 {name=MST l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 350 0 1 {name=l109 lab=vk}
C {lab_pin.sym} 2180 380 0 0 {name=l110 lab=nst}
C {lab_pin.sym} 2220 410 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2220 380 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 100 0 0 {name=MSTP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 70 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2340 100 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2380 130 0 1 {name=l115 lab=nst}
C {lab_pin.sym} 2380 100 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 240 0 0 {name=MSTN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 210 0 1 {name=l117 lab=nst}
C {lab_pin.sym} 2340 240 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 2380 270 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2380 240 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 100 0 0 {name=MRB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 70 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2500 100 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 2540 130 0 1 {name=l123 lab=na}
C {lab_pin.sym} 2540 100 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 380 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 350 0 1 {name=l125 lab=na}
C {lab_pin.sym} 2500 380 0 0 {name=l126 lab=na}
C {lab_pin.sym} 2540 410 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2540 380 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 240 0 0 {name=MRP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 210 0 1 {name=l129 lab=na}
C {lab_pin.sym} 2660 240 0 0 {name=l130 lab=vcl}
C {lab_pin.sym} 2700 270 0 1 {name=l131 lab=vcl}
C {lab_pin.sym} 2700 240 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 380 0 0 {name=MRS l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 350 0 1 {name=l133 lab=vcl}
C {lab_pin.sym} 2660 380 0 0 {name=l134 lab=na}
C {lab_pin.sym} 2700 410 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2700 380 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2820 380 0 0 {name=CVG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 350 0 1 {name=l137 lab=vcl}
C {lab_pin.sym} 2820 410 0 1 {name=l138 lab=vss}
