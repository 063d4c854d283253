roapeak model bias at vcas
* the bias alone with vcas held at its operating point and driven: the admittance that the
* stages' M2 gates see. The other rails are left free.
.include header.spice
.include cells.spice
.include ports.spice
vdd vdd 0 {vdd}
xbias vdd 0 vcas vrb vbn vbp bias

* port 1
v1 vcas 0 dc {v_vcas} ac 1

.control
set wr_singlescale
set wr_vecnames
op

* the current into the source at 10 kHz, 100 kHz ... 1 GHz is -Y of the bias at vcas
ac dec 1 10k 1g
wrdata bias_1.data real(i(v1)) imag(i(v1))
.endc
.end
