roapeak overload_light bench
* under 100 uA, then 200 uA, of ambient light with the loop settled: a lone 2 uA echo, then a
* 1 mA and a 5 mA echo, each followed by 2 uA echoes 50 ns, 200 ns and 1 us later
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iamb 0 pd dc 100u
iecho 0 pd pwl(0 0 20n 0 20.3n 2u 22.3n 2u 22.6n 0
+ 100n 0 100.3n 1m 102.3n 1m 102.6n 0 150n 0 150.3n 2u 152.3n 2u 152.6n 0 300n 0 300.3n 2u 302.3n 2u 302.6n 0
+ 1.1u 0 1.1003u 2u 1.1023u 2u 1.1026u 0
+ 2u 0 2.0003u 5m 2.0023u 5m 2.0026u 0 2.05u 0 2.0503u 2u 2.0523u 2u 2.0526u 0 2.2u 0 2.2003u 2u 2.2023u 2u 2.2026u 0
+ 3u 0 3.0003u 2u 3.0023u 2u 3.0026u 0)
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) @iecho[current]
tran 10p 3.02u 0 0.5n
let vdiff = v(ref) - v(out)
let iecho = @iecho[current]
wrdata light_100.data vdiff iecho
alter iamb dc = 200u
tran 10p 3.02u 0 0.5n
let vdiff = v(ref) - v(out)
let iecho = @iecho[current]
wrdata light_200.data vdiff iecho
.endc
.end
