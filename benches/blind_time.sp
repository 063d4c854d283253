roapeak blind_time bench
* 500 uA of ambient light, beyond the sink's range, from 1 us to 31 us with 100 ns edges,
* then dark; a 20 uA echo every 0.5 us from 31.5 us shows when the IP sees again
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iamb 0 pd pwl(0 0 1u 0 1.1u 500u 31u 500u 31.1u 0)
iecho 0 pd pulse(0 20u 31.5u 0.3n 0.3n 2n 0.5u 60)
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(xdut.xopen.vk) v(xdut.xopen.out_m) @iecho[current] @iamb[current]
tran 50p 61.5u 0 1n

* vk and out_m at the end of the light against out_m in the dark before it
meas tran vk_lit_v avg v(xdut.xopen.vk) from=30.9u to=31u
meas tran out_m_lit avg v(xdut.xopen.out_m) from=30.9u to=31u
meas tran out_m_dark avg v(xdut.xopen.out_m) from=0.8u to=1u
let out_m_shift_mv = 1e3 * (out_m_lit - out_m_dark)
print out_m_shift_mv

let vdiff = v(ref) - v(out)
let iecho = @iecho[current]
let iamb = @iamb[current]
let vk = v(xdut.xopen.vk)
wrdata blind.data vdiff iecho iamb vk
.endc
.end
