roapeak feed currents bench
* Devices are probed by their schematic names, so run it with --schematic.
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iph 0 pd dc 0
xpd pd in photodiode
valc alc_en 0 0
xdut in out ref alc_en vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
* in the dark, alc_en low: vk at vss and both sinks off
op

* stage currents, mA
let m1_m_ma = 1e3 * (@n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos[ids] + @n.xdut.xopen.xcore.xm1mb.nsg13_lv_nmos[ids])
let m1_d_ma = 1e3 * (@n.xdut.xopen.xcore.xm1da.nsg13_lv_nmos[ids] + @n.xdut.xopen.xcore.xm1db.nsg13_lv_nmos[ids])
let m2_m_ma = 1e3 * @n.xdut.xopen.xcore.xm2m.nsg13_lv_nmos[ids]
let m2_d_ma = 1e3 * @n.xdut.xopen.xcore.xm2d.nsg13_lv_nmos[ids]
let ms_m_ma = 1e3 * abs(@n.xdut.xopen.xcore.xmsm.nsg13_lv_pmos[ids])
let ms_d_ma = 1e3 * abs(@n.xdut.xopen.xcore.xmsd.nsg13_lv_pmos[ids])
let mk_m_ma = 1e3 * @n.xdut.xopen.xcore.xmkm.nsg13_hv_nmos[ids]
let mk_d_ma = 1e3 * @n.xdut.xopen.xcore.xmkd.nsg13_hv_nmos[ids]

* RD carries its coil's current
let rd_m_ma = 1e3 * i(l.xdut.xopen.xcoil_m.l1)
let rd_d_ma = 1e3 * i(l.xdut.xopen.xcoil_d.l1)

* the core's vss: both input devices and the sinks
let vss_ma = m1_m_ma + m1_d_ma + mk_m_ma + mk_d_ma
let vk_v = v(xdut.xopen.vk)
let in_v = v(in)
let out_m_v = v(xdut.xopen.out_m)
print m1_m_ma m1_d_ma m2_m_ma m2_d_ma rd_m_ma rd_d_ma ms_m_ma ms_d_ma mk_m_ma mk_d_ma
print vss_ma vk_v in_v out_m_v

* under 200 uA of ambient light, alc_en high: MKM sinks the light
alter valc dc = {vdd}
alter iph dc = 200u
op

let lit_m1_m_ma = 1e3 * (@n.xdut.xopen.xcore.xm1ma.nsg13_lv_nmos[ids] + @n.xdut.xopen.xcore.xm1mb.nsg13_lv_nmos[ids])
let lit_m1_d_ma = 1e3 * (@n.xdut.xopen.xcore.xm1da.nsg13_lv_nmos[ids] + @n.xdut.xopen.xcore.xm1db.nsg13_lv_nmos[ids])
let lit_m2_m_ma = 1e3 * @n.xdut.xopen.xcore.xm2m.nsg13_lv_nmos[ids]
let lit_m2_d_ma = 1e3 * @n.xdut.xopen.xcore.xm2d.nsg13_lv_nmos[ids]
let lit_ms_m_ma = 1e3 * abs(@n.xdut.xopen.xcore.xmsm.nsg13_lv_pmos[ids])
let lit_ms_d_ma = 1e3 * abs(@n.xdut.xopen.xcore.xmsd.nsg13_lv_pmos[ids])
let lit_mk_m_ma = 1e3 * @n.xdut.xopen.xcore.xmkm.nsg13_hv_nmos[ids]
let lit_mk_d_ma = 1e3 * @n.xdut.xopen.xcore.xmkd.nsg13_hv_nmos[ids]

let lit_rd_m_ma = 1e3 * i(l.xdut.xopen.xcoil_m.l1)
let lit_rd_d_ma = 1e3 * i(l.xdut.xopen.xcoil_d.l1)

let lit_vss_ma = lit_m1_m_ma + lit_m1_d_ma + lit_mk_m_ma + lit_mk_d_ma
let lit_vk_v = v(xdut.xopen.vk)
let lit_in_v = v(in)
let lit_out_m_v = v(xdut.xopen.out_m)
print lit_m1_m_ma lit_m1_d_ma lit_m2_m_ma lit_m2_d_ma lit_rd_m_ma lit_rd_d_ma lit_ms_m_ma lit_ms_d_ma lit_mk_m_ma lit_mk_d_ma
print lit_vss_ma lit_vk_v lit_in_v lit_out_m_v
.endc
.end
