v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sf_buffer: AC-coupled NMOS source follower of roapeak, one per stage (out follows the main stage, ref the dummy).
Cc passes the stage's drain signal to the follower gate g; Rb re-biases g at vrb, so out sits one follower VGS
below vrb whatever the stage's drain DC (0.47 to 0.63 V at the five corners). The sink mirrors the bias block's unit.} -560 -560 0 0 0.4 0.4 {}
T {Cc, cap_cmim 25.8u x 25.8u, 1.0 pF (1.5 fF/um2 and 40 aF/um):
- Rb's noise at g integrates to kT/(Cc + Cg), Cg about 40 fF with the wire load: 73 uV rms at 125 C, about
  30 nA input-referred per buffer at 2 kohm midband transimpedance with G_sf 0.84 (budget: 60 nA for both);
- 34 times the follower's own input capacitance (27 to 30 fF, simulated with the gate driven alone), so the
  coupling keeps 0.95 to 0.97 of the signal with the wire load on g.
PLUS (top plate) on in, MINUS (bottom plate, Metal5) on g: the bottom plate's substrate capacitance (estimate
below, about 8 fF) on g costs under 1% of gain, while on the stage's drain it would add to the node that limits
the coil-shorted loop bandwidth.} -560 -440 0 0 0.3 0.3 {}
T {Rb, rhigh 0.5u x 47.2u, 154 kohm at 27 C (1360 ohm/sq): 1/(2 pi Rb (Cc + Cg)) = 1.0 MHz from Rb alone. In the
whole IP (ac bench, ref - out) 0.99 MHz typical and 1.81 MHz at fast_hot (rhigh bcs and hot, the shared vrb passing
part of the main signal to the dummy's gate below a few MHz), under the 5 MHz row. Rb was 77 kohm (2.0 to 3.6 MHz):
a 1 mA echo holds the drain low for about 3 ns, and the coupling's tail after it, 20 mV decaying with Rb Cc, lifted
a 2 uA echo 50 ns later by 1.09 dB at fast_hot; twice Rb halves the tail and quarters its slope (0.48 dB).} -560 -270 0 0 0.3 0.3 {}
T {MF (follower), 52u/0.13u, 26 fingers of 2 um, drain vdd, bulk vss (body effect included in G_sf):
13 x Iref = 0.31 mA at typical (0.18 to 0.54 mA over corners and crossings); G_sf 0.83 to 0.86 measured
(gmb and the sink's gds included); 3.6 GHz or more into 100 fF from a 550 ohm source at every corner.
2 um fingers so that one finger is the bias block's replica follower (MFR, 2u/0.13u at Iref/2: the same
current density, so vrb - out = VGS of MF). Wider than gain needs: the lower density lowers VGS, which the hot
corners need for headroom under vrb; narrower would lower the drain node's load (Cg).} -560 -180 0 0 0.3 0.3 {}
T {MS (sink), 26u/1u, 13 fingers of 2u/1u: 13 copies of the bias block's diode unit on vbn (2u/1u, 25 uA at tt),
so it carries 13 x Iref. Its drain (out, 0.22 to 0.47 V) sits 35 to 90 mV above the sink's saturation voltage
(PSP vdss) at every corner and crossing run; the bias block's vrb note gives the tracking.} -560 -50 0 0 0.3 0.3 {}
T {Estimated wire loads (ideal C, schematic only):
CWG 10 fF on g: Cc's Metal5 bottom plate over substrate (about 27 um x 27 um at 7.1 aF/um2 plus
108 um at 27.5 aF/um, the kit's Magic extraction rules: about 8 fF) and 2 fF for the run to MF and Rb;
CWO 5 fF on out: the MF-MS strap and the start of the run to the comparator (the bench adds the 100 fF input).} -560 40 0 0 0.3 0.3 {}
C {iopin.sym} -520 160 0 0 {name=p1 lab=in}
C {iopin.sym} -520 190 0 0 {name=p2 lab=out}
C {iopin.sym} -520 220 0 0 {name=p3 lab=vrb}
C {iopin.sym} -520 250 0 0 {name=p4 lab=vbn}
C {iopin.sym} -520 280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -520 310 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 200 0 0 {name=CC model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 170 0 1 {name=l1 lab=in}
C {lab_pin.sym} -300 230 0 1 {name=l2 lab=g}
C {sg13g2_pr/rhigh.sym} -180 200 0 0 {name=RB w=0.5e-6 l=47.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 170 0 1 {name=l3 lab=g}
C {lab_pin.sym} -180 230 0 1 {name=l4 lab=vrb}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 200 0 0 {name=MF l=0.13u w=52u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 170 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -60 200 0 0 {name=l6 lab=g}
C {lab_pin.sym} -20 230 0 1 {name=l7 lab=out}
C {lab_pin.sym} -20 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 320 0 0 {name=MS l=1u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 290 0 1 {name=l9 lab=out}
C {lab_pin.sym} -60 320 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} -20 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 320 0 1 {name=l12 lab=vss}
C {capa.sym} 100 200 0 0 {name=CWG m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 170 0 1 {name=l13 lab=g}
C {lab_pin.sym} 100 230 0 1 {name=l14 lab=vss}
C {capa.sym} 180 200 0 0 {name=CWO m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 180 170 0 1 {name=l15 lab=out}
C {lab_pin.sym} 180 230 0 1 {name=l16 lab=vss}
