roapeak clamp_echo bench
* the echo bench with its height as a parameter, which python -m roapeak.clamp sets
.include ../spice/roapeak.spice
.include photodiode.spice
.param t0=3u
.param height=20u
* supply ramp in 100 ns, the echo with 0.3 ns edges and 2 ns flat
vdd vdd 0 pwl(0 0 100n {vdd})
iecho 0 pd pwl(0 0 {t0} 0 {t0+0.3n} {height} {t0+2.3n} {height} {t0+2.6n} 0)
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(vdd) i(vdd) @iecho[current]
tran 50p 3.03u 0 1n
let vdiff = v(ref) - v(out)
let psupply = -v(vdd) * i(vdd)
let iecho = @iecho[current]
wrdata echo.data vdiff psupply iecho
.endc
.end
