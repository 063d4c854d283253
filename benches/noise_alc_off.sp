roapeak noise_alc_off bench
* the noise bench with alc_en tied low, so the ambient loop is off and vk held at vss
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iph 0 pd dc 0 ac 1
xpd pd in photodiode
xdut in out ref 0 vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
set wr_singlescale
set wr_vecnames
* output noise of ref - out; the contributions go to the log
noise v(ref, out) iph dec 50 10k 1G 1
setplot noise1
wrdata noise.data onoise_spectrum
setplot noise2
print all > contributions.txt
save v(out) v(ref)
* midband transimpedance for the input referral
ac dec 100 10k 20G
let z = v(ref) - v(out)
wrdata ac.data real(z) imag(z)
.endc
.end
