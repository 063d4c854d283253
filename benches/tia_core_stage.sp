tia_core stage bench
* main stage alone, loop closed, from the photodiode model; RD fed through the coil model
* The dummy stage sets vcas to 1.39 times its drain, as the bias block's VGS multiplier does
* (1.36 to 1.42 times out over the corners and crossings); it has no light, so vcas is AC-quiet. vbp comes from a copy of
* the bias block's PMOS diode MPB fed with its 2 Iref, the corner's reference current.
.include photodiode.spice
vdd vdd 0 {vdd}
iph 0 pd dc 0 ac 1
xpd pd in_m photodiode
xdut in_m in_m out_m lx_m in_d in_d out_d lx_d vcas 0 vbp vdd 0 vcl tia_core
xcoil_m vdd lx_m roapeak_coil
xcoil_d vdd lx_d roapeak_coil
cin_d in_d 0 300f
ecas vcas 0 out_d 0 1.39
* share bias: MPB 8u/0.5u and the bias block's CVBP (cap_cmim 18u x 18u)
xmpb vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
ibp vbp 0 {2 * iref}
cbp vbp 0 0.5p
* the sinks off (vk at vss); vcl from a copy of alc's replica, so the clamps idle as in roapeak
xmrb na vbp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xmrn na na 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmrp vcl vcl na vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
xmrs vcl na 0 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1
cvg vcl 0 150f

* the follower's input through its coupling capacitor
cload out_m 0 40f
.control
op
let out_dc = v(out_m)
let vcas_dc = v(vcas)
echo "out_dc_v = $&out_dc"
echo "vcas_dc_v = $&vcas_dc"
let vbp_dc = v(vbp)
echo "vbp_dc_v = $&vbp_dc"
ac dec 100 1e6 20e9
let zt = vdb(out_m)
meas ac zt_db find zt at=50e6
let zt_3 = zt_db - 3
meas ac bw_hz when zt=zt_3 fall=1
meas ac zt_max max zt
let bw_ghz = bw_hz / 1e9
let peaking_db = zt_max - zt_db
echo "stage_zt_db = $&zt_db"
echo "stage_bw_ghz = $&bw_ghz"
echo "stage_peaking_db = $&peaking_db"
.endc
.end
