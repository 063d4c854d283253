roapeak model followers
* both sf_buffer instances with their inputs held at the stages' operating point and their
* outputs loaded by the comparators; they share one bias, as in roapeak
.include header.spice
.include cells.spice
.include ports.spice
vdd vdd 0 {vdd}
xbias vdd 0 vcas vrb vbn vbp bias
cw_vcas vcas 0 {cw_vcas}
cw_vrb vrb 0 {cw_vrb}
cw_vbn vbn 0 {cw_vbn}
cw_vbp vbp 0 {cw_vbp}
xbuf_m in_m out vrb vbn vdd 0 sf_buffer
xbuf_d in_d ref vrb vbn vdd 0 sf_buffer
cout out 0 100f
cref ref 0 100f
v1 in_m 0 dc {v_out_m} ac 0
v2 in_d 0 dc {v_out_d} ac 0

.control
set wr_singlescale
set wr_vecnames
op
print v(vrb) v(vbn) > bias.txt

* drive each input in turn: gains to both outputs and both input currents, because the
* shared vrb couples the two followers below the high-pass corner
foreach j 1 2
  alter v$j acmag=1
  ac dec 100 10k 20G
  wrdata follower_{$j}.data real(v(out)) imag(v(out)) real(v(ref)) imag(v(ref)) real(i(v1)) imag(i(v1)) real(i(v2)) imag(i(v2))
  alter v$j acmag=0
  destroy all
end

* output noise of ref - out with both inputs held
noise v(ref, out) v1 dec 100 10k 6G 1
setplot previous
wrdata noise_follower.data onoise_spectrum
.endc
.end
