roapeak ac bench
* photocurrent into the IP through the photodiode model, comparator loads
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
ac dec 100 10k 20G
let z = v(ref) - v(out)
wrdata ac.data real(z) imag(z)
.endc
.end
