roapeak model alc inputs
* alc alone with every port held at the operating point, alc_en high: the low-pass at each
* drain is the load that alc adds to out_m and out_d. vk and vcl are held where the loop
* leaves them.
.include header.spice
.include cells.spice
.include ports.spice
vdd vdd 0 {vdd}
xalc out_m out_d vk vcl vdd vbn vbp vdd 0 alc

* ports 1 to 6
v1 out_m 0 dc {v_out_m} ac 0
v2 out_d 0 dc {v_out_d} ac 0
v3 vk 0 dc {v_vk} ac 0
v4 vcl 0 dc {v_vcl} ac 0
v5 vbn 0 dc {v_vbn} ac 0
v6 vbp 0 dc {v_vbp} ac 0

.control
set wr_singlescale
set wr_vecnames
op

* drive each input in turn at 10 kHz, 100 kHz ... 1 GHz: the currents into both sources
foreach j 1 2
  alter v$j acmag=1
  ac dec 1 10k 1g
  wrdata alc_{$j}.data real(i(v1)) imag(i(v1)) real(i(v2)) imag(i(v2))
  alter v$j acmag=0
  destroy all
end
.endc
.end
