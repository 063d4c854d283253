roapeak loop bench
* Tian's double injection between Rf's end (fb, fb_d) and the gate (in, in_d): a voltage
* source with its + at the gate, then a 1 A current into Rf's end, each loop in turn with
* the other closed through its 0 V source.
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iph 0 pd dc 0 ac 0
xpd pd in photodiode
xdut in fb in_d fb_d out ref vdd vdd 0 roapeak_open
cout out 0 100f
cref ref 0 100f
vzm in fb dc 0 ac 1
izm 0 fb dc 0 ac 0
vzd in_d fb_d dc 0 ac 0
izd 0 fb_d dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
save v(in) v(fb) v(in_d) v(fb_d) i(vzm) i(vzd)
* main loop: voltage injection, then current injection
ac dec 50 100k 50G
let vy = v(in)
let vx = v(fb)
wrdata main_v.data real(vy) imag(vy) real(vx) imag(vx)
alter @vzm[acmag] = 0
alter @izm[acmag] = 1
ac dec 50 100k 50G
let iy = -i(vzm)
wrdata main_i.data real(iy) imag(iy)
* dummy loop, the main one closed again
alter @izm[acmag] = 0
alter @vzd[acmag] = 1
ac dec 50 100k 50G
let vy = v(in_d)
let vx = v(fb_d)
wrdata dummy_v.data real(vy) imag(vy) real(vx) imag(vx)
alter @vzd[acmag] = 0
alter @izd[acmag] = 1
ac dec 50 100k 50G
let iy = -i(vzd)
wrdata dummy_i.data real(iy) imag(iy)
.endc
.end
