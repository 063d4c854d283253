roapeak alc_power_on bench
* vk starts at vdd, as after a supply dip, while the supply ramps in 100 ns and the bias
* starts; a 20 uA echo every microsecond from 1 us shows when the IP works again
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 pwl(0 0 100n {vdd})
iecho 0 pd pulse(0 20u 1u 0.3n 0.3n 2n 1u 34)
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.ic v(xdut.xopen.vk)={vdd}
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(vdd) v(xdut.xopen.vk) @iecho[current]
tran 50p 34.1u 0 1n
let vdiff = v(ref) - v(out)
let iecho = @iecho[current]
let vk = v(xdut.xopen.vk)
wrdata power_on.data vdiff iecho vdd vk
.endc
.end
