roapeak ambient_step bench
* 100 uA of ambient light switched on at 1 us and off at 31 us, with 100 ns edges
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iamb 0 pd pwl(0 0 1u 0 1.1u 100u 31u 100u 31.1u 0)
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xopen.out_m) v(xdut.xopen.vk) @iamb[current]
tran 10n 61u 0 20n
let out_m = v(xdut.xopen.out_m)
let vk = v(xdut.xopen.vk)
let iamb = @iamb[current]
wrdata step.data out_m vk iamb
.endc
.end
