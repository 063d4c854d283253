roapeak echo_train bench
* 20 echoes of 100 uA at 1 us under 100 uA of ambient light, the loop settled; then a 20 uA
* echo in the dark with the loop on and with alc_en low
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
iamb 0 pd dc 100u
iecho 0 pd pulse(0 100u 1u 0.3n 0.3n 2n 1u 20)
xpd pd in photodiode
xdut in out ref en vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) @iecho[current]
tran 1n 20.1u 0 10n
let vdiff = v(ref) - v(out)
let iecho = @iecho[current]
wrdata train.data vdiff iecho

* a lone 20 uA echo in the dark, loop on
alter iamb dc = 0
alter @iecho[pulse] = [ 0 20u 1u 0.3n 0.3n 2n 1u 1 ]
tran 10p 1.05u 0.95u 0.5n
let vdiff = v(ref) - v(out)
let iecho = @iecho[current]
wrdata echo_on.data vdiff iecho

* the same with alc_en low
alter ven dc = 0
tran 10p 1.05u 0.95u 0.5n
let vdiff = v(ref) - v(out)
let iecho = @iecho[current]
wrdata echo_off.data vdiff iecho
.endc
.end
