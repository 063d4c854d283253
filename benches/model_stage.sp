roapeak model stage ports
* tia_core with both stages' ports (in with fb joined, out, lx) held at the operating point
* by voltage sources: each port driven in turn gives a column of the admittance matrix,
* and the sources' currents with every port still give the short-circuit noise currents.
.include header.spice
.include cells.spice
.include ports.spice
vdd vdd 0 {vdd}
xcore in_m in_m out_m lx_m in_d in_d out_d lx_d vcas 0 vbp vdd tia_core
xbias vdd 0 vcas vrb vbn vbp bias
cw_vcas vcas 0 {cw_vcas}
cw_vrb vrb 0 {cw_vrb}
cw_vbn vbn 0 {cw_vbn}
cw_vbp vbp 0 {cw_vbp}

* ports 1 to 6
v1 in_m 0 dc {v_in_m} ac 0
v2 out_m 0 dc {v_out_m} ac 0
v3 lx_m 0 dc {v_lx_m} ac 0
v4 in_d 0 dc {v_in_d} ac 0
v5 out_d 0 dc {v_out_d} ac 0
v6 lx_d 0 dc {v_lx_d} ac 0

* port currents as voltages for .noise (1 V per A)
h1 h1 0 v1 1
h2 h2 0 v2 1
h3 h3 0 v3 1
h4 h4 0 v4 1
h5 h5 0 v5 1
h6 h6 0 v6 1

* each port current turned by 90 degrees: v(dk) = j omega tau v(hk), from a unit
* transconductance into the inductance tau, so a pair's quadrature run gives Im S_pq
g1 0 d1 h1 0 1
g2 0 d2 h2 0 1
g3 0 d3 h3 0 1
g4 0 d4 h4 0 1
g5 0 d5 h5 0 1
g6 0 d6 h6 0 1
l1 d1 0 {tau}
l2 d2 0 {tau}
l3 d3 0 {tau}
l4 d4 0 {tau}
l5 d5 0 {tau}
l6 d6 0 {tau}

* the dummy input's capacitor, a one-port of its own
v7 cin 0 dc 0 ac 0
xcin cin 0 dummy_input

.control
set wr_singlescale
set wr_vecnames
op
print v(vcas) v(vbp) > bias.txt

* drive each port in turn: the currents into the sources are column j of -Y
foreach j 1 2 3 4 5 6 7
  alter v$j acmag=1
  ac dec 100 10k 20G
  wrdata y_{$j}.data real(i(v1)) imag(i(v1)) real(i(v2)) imag(i(v2)) real(i(v3)) imag(i(v3)) real(i(v4)) imag(i(v4)) real(i(v5)) imag(i(v5)) real(i(v6)) imag(i(v6)) real(i(v7)) imag(i(v7))
  alter v$j acmag=0
  destroy all
end

* short-circuit noise currents: each port's density, then each pair's difference and
* quadrature difference
foreach i 1 2 3 4 5 6
  foreach k 1 2 3 4 5 6
    if $i = $k
      noise v(h$i) v1 dec 100 10k 6G 1
      setplot previous
      wrdata noise_{$i}_{$k}.data onoise_spectrum
      destroy all
    end
    if $i < $k
      noise v(h$i,h$k) v1 dec 100 10k 6G 1
      setplot previous
      wrdata noise_{$i}_{$k}.data onoise_spectrum
      destroy all
      noise v(h$i,d$k) v1 dec 100 10k 6G 1
      setplot previous
      wrdata noise_{$i}_{$k}_quadrature.data onoise_spectrum
      destroy all
    end
  end
end
.endc
.end
