v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {roapeak leaf symbols, each pin on its own net} -120 -260 0 0 0.4 0.4 {}
C {xschem/tia_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -120 -100 0 0 {name=l1 lab=in}
C {lab_pin.sym} -120 -80 0 0 {name=l2 lab=fb}
C {lab_pin.sym} 120 -100 0 1 {name=l3 lab=out_m}
C {lab_pin.sym} 120 -80 0 1 {name=l4 lab=lx_m}
C {lab_pin.sym} -120 -20 0 0 {name=l5 lab=in_d}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=fb_d}
C {lab_pin.sym} 120 -20 0 1 {name=l7 lab=out_d}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=lx_d}
C {lab_pin.sym} -120 80 0 0 {name=l9 lab=vcas}
C {lab_pin.sym} 0 150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -120 100 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 0 -150 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 120 80 0 1 {name=l25 lab=vk}
C {lab_pin.sym} 120 100 0 1 {name=l26 lab=vcl}
C {xschem/sf_buffer.sym} 400 -100 0 0 {name=xbuf}
C {lab_pin.sym} 320 -120 0 0 {name=l13 lab=out_m}
C {lab_pin.sym} 480 -120 0 1 {name=l14 lab=out}
C {lab_pin.sym} 320 -80 0 0 {name=l15 lab=vrb}
C {lab_pin.sym} 320 -60 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 400 -170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 400 -30 0 1 {name=l18 lab=vss}
C {xschem/bias.sym} 400 200 0 0 {name=xbias}
C {lab_pin.sym} 400 110 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 400 290 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 480 160 0 1 {name=l21 lab=vcas}
C {lab_pin.sym} 480 180 0 1 {name=l22 lab=vrb}
C {lab_pin.sym} 480 200 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 480 220 0 1 {name=l24 lab=vbp}
C {xschem/alc.sym} 800 -100 0 0 {name=xalc}
C {lab_pin.sym} 700 -160 0 0 {name=l27 lab=out_m}
C {lab_pin.sym} 700 -140 0 0 {name=l28 lab=out_d}
C {lab_pin.sym} 700 -120 0 0 {name=l29 lab=alc_en}
C {lab_pin.sym} 700 -100 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 700 -80 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 900 -160 0 1 {name=l32 lab=vk}
C {lab_pin.sym} 900 -140 0 1 {name=l33 lab=vcl}
C {lab_pin.sym} 800 -200 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l35 lab=vss}
