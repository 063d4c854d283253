roapeak alc block bench
* alc alone at the lowest supply of the corner's range, both drains at a common level: the
* first stage's tail margin at 0.40 and 0.65 V, the input offset where vk crosses 0.6 V, the
* integrator's unity frequency, the floor and the clamp reference
.param vlow={min(vdd, 1.14)}
vdd vdd 0 {vlow}
vcm cm 0 0.55
vdiff out_d cm 0
vm out_m cm 0 ac 1
ven en 0 {vlow}
xbias vdd 0 vcas vrb vbn vbp bias
xalc out_m out_d vk vcl en vbn vbp vdd 0 alc
* the sink's gate and its wire, as in roapeak
cgate vk 0 60f
.control
* tail margin at both ends of the input range
alter vcm dc = 0.40
op
let tail_mv = 1e3 * (@n.xalc.xmt.nsg13_lv_nmos[vds] - @n.xalc.xmt.nsg13_lv_nmos[vdss])
echo "tail_margin_040_mv = $&tail_mv"
alter vcm dc = 0.65
op
let tail_mv = 1e3 * (@n.xalc.xmt.nsg13_lv_nmos[vds] - @n.xalc.xmt.nsg13_lv_nmos[vdss])
echo "tail_margin_065_mv = $&tail_mv"

* input offset: out_d - out_m where vk crosses 0.6 V
alter vcm dc = 0.55
dc vdiff -10m 10m 0.02m
meas dc offset_v when v(vk)=0.6 cross=1
let offset_mv = 1e3 * offset_v
echo "offset_mv = $&offset_mv"
set offset = "$&offset_v"

* floor and clamp reference with the inputs held apart the wrong way
alter vdiff dc = -20m
op
let floor_v = v(vk)
let vcl_v = v(vcl)
echo "floor_v = $&floor_v"
echo "vcl_v = $&vcl_v"

* unity frequency of the integrator, at the offset
alter vdiff dc = $offset
ac dec 20 1k 100meg
let gain = vdb(vk)
meas ac unity_hz when gain=0 fall=1
let unity_khz = unity_hz / 1e3
echo "unity_khz = $&unity_khz"
.endc
.end
