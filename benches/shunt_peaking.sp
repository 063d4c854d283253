roapeak shunt_peaking bench
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iph 0 pd dc 0 ac 1
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref)
* as built
ac dec 100 10k 20G
let z = v(ref) - v(out)
wrdata coil.data real(z) imag(z)
* short both coils; their oxide capacitance stays on vdd, as a real short would leave it
alter l.xdut.xopen.xcoil_m.l1 = 1e-15
alter r.xdut.xopen.xcoil_m.r1 = 1e-3
alter l.xdut.xopen.xcoil_d.l1 = 1e-15
alter r.xdut.xopen.xcoil_d.r1 = 1e-3
ac dec 100 10k 20G
let z = v(ref) - v(out)
wrdata shorted.data real(z) imag(z)
.endc
.end
