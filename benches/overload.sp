roapeak overload bench
* in the dark: a lone 2 uA echo, a 1 mA echo and a 2 uA echo 50 ns after it; then a 5 mA echo
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iecho 0 pd pwl(0 0 20n 0 20.3n 2u 22.3n 2u 22.6n 0 100n 0 100.3n 1m 102.3n 1m 102.6n 0 150n 0 150.3n 2u 152.3n 2u 152.6n 0 1.5u 0 1.5003u 5m 1.5023u 5m 1.5026u 0)
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
set wr_singlescale
set wr_vecnames
save v(in) v(vdd) v(out) v(ref) @iecho[current]
tran 10p 1.56u 0 0.5n
let vdiff = v(ref) - v(out)
let iecho = @iecho[current]
let vin = v(in)
let vsupply = v(vdd)
wrdata overload.data vdiff iecho vin vsupply
.endc
.end
