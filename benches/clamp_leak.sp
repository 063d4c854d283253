roapeak clamp_leak bench
* the DC current from each input into its clamp, in the dark with the loop on, after the
* supply ramp and 3 us of settling; the netlist's 0 V probes are written by python -m roapeak.clamp
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 pwl(0 0 100n {vdd})
iph 0 pd dc 0
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
save i(v.xdut.xopen.xcore.vin_m_clamp) i(v.xdut.xopen.xcore.vin_d_clamp)
tran 1n 3u 0 10n
meas tran leak_m avg i(v.xdut.xopen.xcore.vin_m_clamp) from=2.9u to=3u
meas tran leak_d avg i(v.xdut.xopen.xcore.vin_d_clamp) from=2.9u to=3u
let leak_in_m_ua = 1e6 * leak_m
let leak_in_d_ua = 1e6 * leak_d
print leak_in_m_ua leak_in_d_ua > leak.txt
.endc
.end
