roapeak model stage ports
* tia_core with every port held at the operating point by a voltage source, vcas and vbp
* included: the bias rails' noise reaches both stages alike and leaves ref - out. in and fb
* are held apart, so Rf shows on its own between out and fb. vcas is driven too, because
* the model holds it as a node of its own, coupled into each stage through M2. vk and vcl
* are held at the operating point that alc gives them, and driven like the others.
.include header.spice
.include cells.spice
.include core.spice
.include ports.spice
vdd vdd 0 {vdd}
xcore in_m fb_m out_m lx_m in_d fb_d out_d lx_d vcas 0 vbp vdd vk vcl core

* ports 1 to 10, 12 and 13
v1 in_m 0 dc {v_in_m} ac 0
v2 fb_m 0 dc {v_in_m} ac 0
v3 out_m 0 dc {v_out_m} ac 0
v4 lx_m 0 dc {v_lx_m} ac 0
v5 in_d 0 dc {v_in_d} ac 0
v6 fb_d 0 dc {v_in_d} ac 0
v7 out_d 0 dc {v_out_d} ac 0
v8 lx_d 0 dc {v_lx_d} ac 0
v9 vcas 0 dc {v_vcas} ac 0
v10 vbp 0 dc {v_vbp} ac 0
v12 vk 0 dc {v_vk} ac 0
v13 vcl 0 dc {v_vcl} ac 0

* the dummy input's capacitor, a one-port of its own
v11 cin 0 dc 0 ac 0
xcin cin 0 dummy_input

* the drain current of each stage, and the current into each in, as a voltage for .noise (1 V per A)
h1 h1 0 v1 1
h3 h3 0 v3 1
h5 h5 0 v5 1
h7 h7 0 v7 1

.control
set wr_singlescale
set wr_vecnames
op
print i(v1) i(v5) > sink.txt

* drive each port in turn at 10 kHz, 100 kHz ... 1 GHz: the currents into the sources
* are column j of -Y
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13
  alter v$j acmag=1
  ac dec 1 10k 1g
  wrdata y_{$j}.data real(i(v1)) imag(i(v1)) real(i(v2)) imag(i(v2)) real(i(v3)) imag(i(v3)) real(i(v4)) imag(i(v4)) real(i(v5)) imag(i(v5)) real(i(v6)) imag(i(v6)) real(i(v7)) imag(i(v7)) real(i(v8)) imag(i(v8)) real(i(v9)) imag(i(v9)) real(i(v10)) imag(i(v10)) real(i(v11)) imag(i(v11)) real(i(v12)) imag(i(v12)) real(i(v13)) imag(i(v13))
  alter v$j acmag=0
  destroy all
end

* short-circuit noise current of each stage's out at the same points
noise v(h3) v1 dec 1 10k 1g 1
setplot previous
wrdata noise_out_m.data onoise_spectrum
destroy all
noise v(h7) v1 dec 1 10k 1g 1
setplot previous
wrdata noise_out_d.data onoise_spectrum
destroy all

* short-circuit noise current of each in as biased, then with the sink MKM off (vk at vss),
* then with the clamps' MPC off too (vcl at vdd)
noise v(h1) v1 dec 1 10k 1g 1
setplot previous
wrdata noise_in_m.data onoise_spectrum
destroy all
noise v(h5) v1 dec 1 10k 1g 1
setplot previous
wrdata noise_in_d.data onoise_spectrum
destroy all
alter v12 dc=0
noise v(h1) v1 dec 1 10k 1g 1
setplot previous
wrdata noise_in_m_sink_off.data onoise_spectrum
destroy all
let supply = @vdd[dc]
alter v13 dc = $&supply
noise v(h1) v1 dec 1 10k 1g 1
setplot previous
wrdata noise_in_m_clamp_off.data onoise_spectrum
destroy all
noise v(h5) v1 dec 1 10k 1g 1
setplot previous
wrdata noise_in_d_clamp_off.data onoise_spectrum
.endc
.end
