roapeak headroom bench
* in the dark, then under 100 uA of ambient light with the loop settled
* Devices are probed by their schematic names, so run it with --schematic.
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iph 0 pd dc 0
xpd pd in photodiode
xdut in out ref vdd vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
op

* VDS - VDSsat of the input halves and the cascodes, mV
let m1ma_mv = 1e3 * (@n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos[vdss])
let m1mb_mv = 1e3 * (@n.xdut.xopen.xcore.xm1mb.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1mb.nsg13_lv_nmos[vdss])
let m1da_mv = 1e3 * (@n.xdut.xopen.xcore.xm1da.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1da.nsg13_lv_nmos[vdss])
let m1db_mv = 1e3 * (@n.xdut.xopen.xcore.xm1db.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1db.nsg13_lv_nmos[vdss])
let m2m_mv = 1e3 * (@n.xdut.xopen.xcore.xm2m.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm2m.nsg13_lv_nmos[vdss])
let m2d_mv = 1e3 * (@n.xdut.xopen.xcore.xm2d.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm2d.nsg13_lv_nmos[vdss])

* the least margin, and the bias and stage voltages
compose margins values m1ma_mv m1mb_mv m1da_mv m1db_mv m2m_mv m2d_mv
let least_mv = vecmin(margins)
let vcas_v = v(xdut.xopen.vcas)
let out_m_v = v(xdut.xopen.out_m)
let out_d_v = v(xdut.xopen.out_d)
print vcas_v out_m_v out_d_v
print m1ma_mv m1mb_mv m1da_mv m1db_mv m2m_mv m2d_mv
print least_mv

* the same with 100 uA of ambient light, the loop settled
alter iph dc = 100u
op
let m1ma_light_mv = 1e3 * (@n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos[vdss])
let m1mb_light_mv = 1e3 * (@n.xdut.xopen.xcore.xm1mb.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1mb.nsg13_lv_nmos[vdss])
let m1da_light_mv = 1e3 * (@n.xdut.xopen.xcore.xm1da.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1da.nsg13_lv_nmos[vdss])
let m1db_light_mv = 1e3 * (@n.xdut.xopen.xcore.xm1db.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm1db.nsg13_lv_nmos[vdss])
let m2m_light_mv = 1e3 * (@n.xdut.xopen.xcore.xm2m.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm2m.nsg13_lv_nmos[vdss])
let m2d_light_mv = 1e3 * (@n.xdut.xopen.xcore.xm2d.nsg13_lv_nmos[vds] - @n.xdut.xopen.xcore.xm2d.nsg13_lv_nmos[vdss])
compose margins_light values m1ma_light_mv m1mb_light_mv m1da_light_mv m1db_light_mv m2m_light_mv m2d_light_mv
let least_light_mv = vecmin(margins_light)
let out_m_light_v = v(xdut.xopen.out_m)
let vk_light_v = v(xdut.xopen.vk)
print out_m_light_v vk_light_v
print m1ma_light_mv m1mb_light_mv m1da_light_mv m1db_light_mv m2m_light_mv m2d_light_mv
print least_light_mv
.endc
.end
