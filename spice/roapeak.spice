* roapeak top level

* roapeak_open: both feedback loops open between Rf (fb, fb_d) and the gates (in, in_d)
.subckt roapeak_open in fb in_d fb_d out ref alc_en vdd vss
* gain stages, with the ambient sinks and the input clamps
xcore in fb out_m lx_m in_d fb_d out_d lx_d vcas vss vbp vdd vk vcl tia_core

* ambient-light cancellation; alc_en high runs the loop, low holds vk at vss
xalc out_m out_d vk vcl alc_en vbn vbp vdd vss alc

* peaking coils
* Each coil sits on the supply side of RD, so its vdd end's oxide capacitance is on an AC
* ground and only the lx end's is part of the peaking network.
xcoil_m vdd lx_m roapeak_coil
xcoil_d vdd lx_d roapeak_coil

* dummy input, equal to photodiode junction and pad (250 + 50 fF)
* 14.14 um square at 1.5 fF/um2 = 300 fF
xcin_d in_d vss cap_cmim w=14.14u l=14.14u

* output buffers
xbuf_m out_m out vrb vbn vdd vss sf_buffer
xbuf_d out_d ref vrb vbn vdd vss sf_buffer

* bias
xbias vdd vss vcas vrb vbn vbp bias

* estimated top-level wire loads
* The coil feeds are about 100 um of TopMetal2 each, the stage-to-buffer runs about 50 um
* of Metal3 and the bias rails about 200 um each, all at about 0.1 fF/um.
Cw_lxm lx_m vss 10f
Cw_lxd lx_d vss 10f
Cw_om out_m vss 5f
Cw_od out_d vss 5f
Cw_vcas vcas vss 20f
Cw_vrb vrb vss 20f
Cw_vbn vbn vss 20f
Cw_vbp vbp vss 20f
* alc sits beside bias: about 50 um of Metal2 from each drain to its low-pass, 100 um of vk and vcl
Cw_alm out_m vss 5f
Cw_ald out_d vss 5f
Cw_vk vk vss 10f
Cw_vcl vcl vss 10f
.ends roapeak_open

* roapeak: the IP, fb joined to in and fb_d to in_d
.subckt roapeak in out ref alc_en vdd vss
xopen in in in_d in_d out ref alc_en vdd vss roapeak_open
.ends roapeak
