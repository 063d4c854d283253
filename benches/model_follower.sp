roapeak model followers
* both sf_buffer instances with every port held at the operating point and their outputs
* loaded by the comparators; each has its own vrb and vbn source, because the shared rails
* move both gates alike and leave ref - out
.include header.spice
.include cells.spice
.include ports.spice
vdd vdd 0 {vdd}
xbuf_m in_m out vrb_m vbn_m vdd 0 sf_buffer
xbuf_d in_d ref vrb_d vbn_d vdd 0 sf_buffer
cout out 0 100f
cref ref 0 100f

* ports 1 to 6
v1 in_m 0 dc {v_out_m} ac 0
v2 vrb_m 0 dc {v_vrb} ac 0
v3 vbn_m 0 dc {v_vbn} ac 0
v4 in_d 0 dc {v_out_d} ac 0
v5 vrb_d 0 dc {v_vrb} ac 0
v6 vbn_d 0 dc {v_vbn} ac 0

.control
set wr_singlescale
set wr_vecnames
op

* drive each port in turn at 10 kHz, 100 kHz ... 1 GHz: both outputs and the port currents
foreach j 1 2 3 4 5 6
  alter v$j acmag=1
  ac dec 1 10k 1g
  wrdata follower_{$j}.data real(v(out)) imag(v(out)) real(v(ref)) imag(v(ref)) real(i(v1)) imag(i(v1)) real(i(v2)) imag(i(v2)) real(i(v4)) imag(i(v4)) real(i(v5)) imag(i(v5))
  alter v$j acmag=0
  destroy all
end

* output noise of ref - out at the same points
noise v(ref, out) v1 dec 1 10k 1g 1
setplot previous
wrdata noise_follower.data onoise_spectrum
.endc
.end
