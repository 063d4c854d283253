tia_core stage bench: main-stage transimpedance and bandwidth, photodiode to out_m
* The main stage of tia_core alone, its loop closed (fb_m on in_m), fed by the photodiode
* model, its RD fed through the coil model from vdd. The dummy stage runs alike with a
* 300 fF input capacitor and sets vcas to 1.5 times its drain, as the bias block's VGS
* multiplier does (1.47 to 1.55 times out); the dummy has no light, so vcas is AC-quiet.
* out_m carries 40 fF for the follower's input through its coupling capacitor.
* The figures are printed by the deck's own meas lines (stage_bw_ghz is the row's).
.include photodiode.spice
vdd vdd 0 {vdd}
iph 0 pd dc 0 ac 1
xpd pd in_m photodiode
xdut in_m in_m out_m lx_m in_d in_d out_d lx_d vcas 0 tia_core
xcoil_m vdd lx_m roapeak_coil
xcoil_d vdd lx_d roapeak_coil
cin_d in_d 0 300f
ecas vcas 0 out_d 0 1.5
cload out_m 0 40f
.control
op
let out_dc = v(out_m)
let vcas_dc = v(vcas)
let stage_ma = (v(lx_m) - v(out_m)) / 1
echo "out_dc_v = $&out_dc"
echo "vcas_dc_v = $&vcas_dc"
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
