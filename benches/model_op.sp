roapeak model operating point
* tia_core with fb joined to in, the coils at lx, the bias and alc with alc_en high, as
* roapeak_open connects them: the stages' ports at DC (the followers are AC coupled and draw
* no DC from out). alc sets vk and vcl; the ambient photocurrent goes into in_m.
.include header.spice
.include cells.spice
.include core.spice
.include ambient.spice
vdd vdd 0 {vdd}
xcore in_m in_m out_m lx_m in_d in_d out_d lx_d vcas 0 vbp vdd vk vcl core
xcoil_m vdd lx_m roapeak_coil
xcoil_d vdd lx_d roapeak_coil
xbias vdd 0 vcas vrb vbn vbp bias
xalc out_m out_d vk vcl vdd vbn vbp vdd 0 alc
iamb 0 in_m dc {i_ambient}
.control
op
print v(in_m) v(out_m) v(lx_m) v(in_d) v(out_d) v(lx_d) > op.txt
print v(vcas) v(vbp) v(vrb) v(vbn) v(vk) v(vcl) >> op.txt
.endc
.end
