roapeak ambient bench
* ac with 100 uA, then 200 uA, of DC photocurrent; the loop settles in the operating point
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iph 0 pd dc 100u ac 1
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(xdut.xopen.vk)
op
let vk = v(xdut.xopen.vk)
echo "vk_100_v = $&vk"
ac dec 100 10k 20G
let z = v(ref) - v(out)
wrdata ambient_100.data real(z) imag(z)
alter iph dc = 200u
op
let vk = v(xdut.xopen.vk)
echo "vk_200_v = $&vk"
ac dec 100 10k 20G
let z = v(ref) - v(out)
wrdata ambient_200.data real(z) imag(z)
.endc
.end
