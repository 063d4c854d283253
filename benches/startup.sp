roapeak startup bench
* The whole IP, so that the bias block is loaded as in the product.
.include ../spice/roapeak.spice
.include photodiode.spice
* 10 ns ramp first, then 20 us after a reset; 10 us after each ramp
.param tramp=10n tstop=10.01u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iph 0 pd dc 0
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.xopen.vcas) v(xdut.xopen.vrb) v(xdut.xopen.vbn) v(xdut.xopen.xbias.nr)
* fast ramp: 10 ns, then 10 us
tran 1n 10.01u 0 10n
let vcas = v(xdut.xopen.vcas)
let vrb = v(xdut.xopen.vrb)
let vbn = v(xdut.xopen.vbn)
let vrbm = v(xdut.xopen.xbias.nr)
* started: the beta multiplier at its operating point (vbn 0.35 to 0.80 V, 50 to 300 mV on RBM)
let started = (vbn ge 0.35) * (vbn le 0.8) * (vrbm ge 0.05) * (vrbm le 0.3)
wrdata startup_fast.data vdd vcas vrb vbn started
let last = length(vbn) - 1
let vcas_end = vcas[last]
let vrb_end = vrb[last]
let vbn_end = vbn[last]
echo "vcas_fast_v = $&vcas_end"
echo "vrb_fast_v = $&vrb_end"
echo "vbn_fast_v = $&vbn_end"
* slow ramp: 20 us, then 10 us
alterparam tramp=20u
reset
tran 5n 30u 0 20n
let vcas = v(xdut.xopen.vcas)
let vrb = v(xdut.xopen.vrb)
let vbn = v(xdut.xopen.vbn)
let vrbm = v(xdut.xopen.xbias.nr)
let started = (vbn ge 0.35) * (vbn le 0.8) * (vrbm ge 0.05) * (vrbm le 0.3)
wrdata startup_slow.data vdd vcas vrb vbn started
let last = length(vbn) - 1
let vcas_end = vcas[last]
let vrb_end = vrb[last]
let vbn_end = vbn[last]
echo "vcas_slow_v = $&vcas_end"
echo "vrb_slow_v = $&vrb_end"
echo "vbn_slow_v = $&vbn_end"
.endc
.end
