v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the bias block of roapeak. A beta multiplier on rppd (MN1, MN2, RBM, MP1, MP2) with a start-up that
is off once the loop conducts (MSU, MS3, MS1) sets Iref; vbn is its diode unit; vrb comes from a replica of one
follower finger; vcas comes from a scaled replica of the gain stage's input device; vbp feeds the PMOS share.
About 0.27 mA from vdd at typical.} -760 -760 0 0 0.4 0.4 {}
T {Beta multiplier. MN1 2u/1u is the contract unit: diode-connected, its gate is vbn, 25 uA at typical;
every sink in sf_buffer is N copies of it. MN2 = 4 units (K = 4) with RBM in its source: Iref = dV/RBM,
dV = VGS(MN1) - VGS(MN2), 0.14 V typical, about half the unit's overdrive. RBM rppd 1u x 21.8u, 5.7 kohm,
sets 25 uA at typical. Constant gm: rppd's 170 ppm/K keeps the unit's gm nearly flat, while Iref itself goes
from 16 uA (ss, cold, wcs) to 43 uA (fast_hot), 1.9x from -40 to 125 C at typical; +-2.6% over 1.14 to 1.26 V.
MP1/MP2 64u/1u, 16 fingers: low current density, so MP3's saturation voltage stays under 0.19 V hot.} -760 -640 0 0 0.3 0.3 {}
T {Start-up. In the zero-current state vp sits at vdd and vbn at 0: MSU (PMOS, source vp, gate vbn) is on and
charges s, MS1 (0.15u/8u) pulls vp down and MP1/MP2 start the loop: 0.5 to 2.9 uA peak after a 10 ns ramp.
Once vbn rises, MS3 holds s at 0 (MSU sees vp - vbn, at most 0.43 V, fast and cold, and is the weaker), so MS1
is off: its current after start-up is 4.8 nA at most (fast and hot, its off current), 1 nA or less elsewhere.
MS1 long and narrow for that off current. Without the start-up the multiplier still starts in these
simulations, within 0.6 us at tt but only 9.35 us after the 10 ns ramp at slow_cold.} -760 -480 0 0 0.3 0.3 {}
T {vrb. MP3 (half of MP1) feeds Iref/2 into MFR, one finger of the follower (2u/0.13u, at Iref/2 the follower's
current density, bulk vss), standing on RA. So vrb = V_a + VGS(MF) and each follower's out sits at V_a.
RA rppd 1u x 95u, 24.5 kohm: V_a = (Iref/2) RA = 2.2 dV, and dV tracks the unit's overdrive (the sink's
saturation voltage is 1.7 to 1.85 dV at every corner), so out stays 35 to 90 mV above it, while vrb (0.73 to
1.0 V) leaves MP3 in saturation at the five corners (at the ss-hot-bcs crossing MP3 is 43 mV into triode,
the sink still 35 mV above its saturation voltage). vrb drives only the two Rb (no DC). CRB 0.5 pF cmim.} -760 -360 0 0 0.3 0.3 {}
T {vcas. M1R (10u/0.13u, 2 fingers, M1/12, eight times the area of each of the first cut's three replica devices)
is a VGS multiplier: R1/R2 (rhigh 0.5u x 48u and 0.5u x 128u, 0.56 Mohm) hold its gate at ny = vcas R2/(R1 + R2),
so vcas = 1.375 VGS(M1R). Its current comes from RR (rppd 1u x 12u, 3.1 kohm) from vdd and from MSR (8.33u/0.5u,
the stage's PMOS share over 12, on vbp), so it runs near the stage's current density: vcas is 1.36 to 1.42 times
the stage's out over the five corners and the crossings. RR is not 12 x (RD + coil R), because vcas stands above out:
it is set so that ny equals out at typical. That puts the cascode node x where M1 and M2 have about equal margins
over their saturation voltages at fast_hot and at ff 1.14 V 125 C wcs. If RD, the coil's R, the PMOS share or M1's
density change, RR and R1/R2 must be set again. One replica device in place of the first cut's three (M1R, the
mirror MMR with MPC1 and MPC2, and the copy MC): its own mismatch is the only one that reaches vcas, times 1.375.
CVC 0.5 pF cmim decouples vcas from the two stage outputs (M2's gate-drain capacitance).} -760 -220 0 0 0.3 0.3 {}
T {Estimated wire loads (ideal C, schematic only): CWVP 5 fF on vp (the PMOS gate rail, about 50 um of Metal2),
CWNY 2 fF on ny.} -760 -40 0 0 0.3 0.3 {}
C {iopin.sym} -720 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -720 70 0 0 {name=p2 lab=vss}
C {iopin.sym} -720 100 0 0 {name=p3 lab=vcas}
C {iopin.sym} -720 130 0 0 {name=p4 lab=vrb}
C {iopin.sym} -720 160 0 0 {name=p5 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 60 0 0 {name=MP1 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -580 60 0 0 {name=l2 lab=vp}
C {lab_pin.sym} -540 90 0 1 {name=l3 lab=vp}
C {lab_pin.sym} -540 60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 60 0 0 {name=MP2 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -440 60 0 0 {name=l6 lab=vp}
C {lab_pin.sym} -400 90 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} -400 60 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 200 0 0 {name=MN2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 170 0 1 {name=l9 lab=vp}
C {lab_pin.sym} -580 200 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} -540 230 0 1 {name=l11 lab=nr}
C {lab_pin.sym} -540 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} -540 300 0 0 {name=RBM w=1e-6 l=21.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 270 0 1 {name=l13 lab=nr}
C {lab_pin.sym} -540 330 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 200 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 170 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} -440 200 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} -400 230 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -400 200 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 60 0 0 {name=MSU l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 30 0 1 {name=l19 lab=vp}
C {lab_pin.sym} -300 60 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} -260 90 0 1 {name=l21 lab=s}
C {lab_pin.sym} -260 60 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 200 0 0 {name=MS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 170 0 1 {name=l23 lab=s}
C {lab_pin.sym} -300 200 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} -260 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -260 200 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 200 0 0 {name=MS1 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 170 0 1 {name=l27 lab=vp}
C {lab_pin.sym} -180 200 0 0 {name=l28 lab=s}
C {lab_pin.sym} -140 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -140 200 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 60 0 0 {name=MP3 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -40 60 0 0 {name=l32 lab=vp}
C {lab_pin.sym} 0 90 0 1 {name=l33 lab=vrb}
C {lab_pin.sym} 0 60 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=MFR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l35 lab=vrb}
C {lab_pin.sym} -40 200 0 0 {name=l36 lab=vrb}
C {lab_pin.sym} 0 230 0 1 {name=l37 lab=na}
C {lab_pin.sym} 0 200 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RA w=1e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l39 lab=na}
C {lab_pin.sym} 0 330 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=CRB model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l41 lab=vrb}
C {lab_pin.sym} 100 230 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 220 60 0 0 {name=RR w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 220 90 0 1 {name=l44 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1R l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l45 lab=vcas}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=ny}
C {lab_pin.sym} 220 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 60 0 0 {name=MSR l=0.5u w=8.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 320 60 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 360 90 0 1 {name=l55 lab=vcas}
C {lab_pin.sym} 360 60 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/rhigh.sym} 600 140 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 110 0 1 {name=l65 lab=vcas}
C {lab_pin.sym} 600 170 0 1 {name=l66 lab=ny}
C {sg13g2_pr/rhigh.sym} 600 260 0 0 {name=R2 w=0.5e-6 l=128e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 1 {name=l67 lab=ny}
C {lab_pin.sym} 600 290 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CVC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l69 lab=vcas}
C {lab_pin.sym} 700 230 0 1 {name=l70 lab=vss}
C {capa.sym} 800 200 0 0 {name=CWVP m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 170 0 1 {name=l71 lab=vp}
C {lab_pin.sym} 800 230 0 1 {name=l72 lab=vss}
C {capa.sym} 880 200 0 0 {name=CWNY m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 880 170 0 1 {name=l73 lab=ny}
C {lab_pin.sym} 880 230 0 1 {name=l74 lab=vss}
T {vbp, the PMOS share. MNS (two units of MN1, 4u/1u) sinks 2 Iref from MPB, a PMOS diode 8u/0.5u; each stage's
share device in tia_core (100u/0.5u) mirrors it 12.5 times, 25 Iref (0.63 mA at typical), into the cascode node x.
Iref rises 1.9x from cold to hot (constant gm), so the share adds gm where the stage is slowest, and it keeps
that current off RD. CVBP 0.5 pF cmim decouples vbp from the two cascode nodes.} -760 420 0 0 0.3 0.3 {}
C {iopin.sym} -720 190 0 0 {name=p6 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 340 0 0 {name=MNS l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 310 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 320 340 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 360 370 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 360 340 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 340 0 0 {name=MPB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 310 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 460 340 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 500 370 0 1 {name=l81 lab=vbp}
C {lab_pin.sym} 500 340 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 700 340 0 0 {name=CVBP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 310 0 1 {name=l83 lab=vbp}
C {lab_pin.sym} 700 370 0 1 {name=l84 lab=vss}
