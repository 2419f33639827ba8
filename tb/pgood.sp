* pgood: window trip points of the feedback string and pgood_comparator, slow vout sweep

.include ../spice/feedback_string.spice
.include ../spice/pgood_comparator.spice
.include ../spice/level_down.spice

.param vset=1.2
.param tseg=400u

* window and fb tap for the setting
.param sel10={vset < 1.05 ? 1 : 0}
.param sel11={vset >= 1.05 && vset < 1.15 ? 1 : 0}
.param sel12={vset >= 1.15 ? 1 : 0}

* supplies
VVIN vin_src 0 {vdd}
RVIN vin_src vin 10
CVIN vin 0 10p
VVCORE vcore_src 0 {vcore}
RVCORE vcore_src vcore 10
CVCORE vcore 0 10p

* reference
VREF vref_src 0 0.5
RREF vref_src vref 1k
CREF vref 0 100p

* bias unit until the bias block lands
IPB pbias 0 1u
XPB pbias pbias vin vin sg13_hv_pmos w=4u l=2u

* vout sweep, vset down to 0.9 vset, up to 1.1 vset, back to 0.9 vset
VOUT vout_src 0 pwl(0 {vset} 20u {vset} {20u+tseg} {0.9*vset}
+ {20u+3*tseg} {1.1*vset} {20u+5*tseg} {0.9*vset})
ROUT vout_src vout 1

* tap and window selection at vin level
VT0 tap0_src 0 0
VT1 tap1_src 0 0
VT2 tap2_src 0 0
VT3 tap3_src 0 0
VT4 tap4_src 0 0
VT5 tap5_src 0 {sel10*vdd}
VT6 tap6_src 0 {sel11*vdd}
VT7 tap7_src 0 {sel12*vdd}
VP0 pgsel0_src 0 {sel10*vdd}
VP1 pgsel1_src 0 {sel11*vdd}
VP2 pgsel2_src 0 {sel12*vdd}
RT0 tap0_src tap_h0 1k
RT1 tap1_src tap_h1 1k
RT2 tap2_src tap_h2 1k
RT3 tap3_src tap_h3 1k
RT4 tap4_src tap_h4 1k
RT5 tap5_src tap_h5 1k
RT6 tap6_src tap_h6 1k
RT7 tap7_src tap_h7 1k
RP0 pgsel0_src pgsel_h0 1k
RP1 pgsel1_src pgsel_h1 1k
RP2 pgsel2_src pgsel_h2 1k

* comparator enable
VEN cmp_en_src 0 {vdd}
REN cmp_en_src cmp_en_h 1k

* string and comparators
XFB vout 0 fb uv ov tap_h0 tap_h1 tap_h2 tap_h3 tap_h4 tap_h5 tap_h6 tap_h7
+ pgsel_h0 pgsel_h1 pgsel_h2 feedback_string
VICMP vin vin_cmp 0
XCMP vin_cmp 0 pbias vref uv ov cmp_en_h uv_ok_h ov_ok_h pgood_comparator

* fb load, the error amplifier's vn device at its operating point
VEACS ea_cs 0 1.1
VEAOUT ea_out 0 0.7
XFBL ea_out fb ea_cs ea_cs sg13_hv_pmos w=32u l=1.5u ng=8

* status lines down to vcore
XLDUV vin vcore 0 uv_ok_h uv_ok level_down
XLDOV vin vcore 0 ov_ok_h ov_ok level_down

* wire loads
CWUV uv 0 20f
CWOV ov 0 20f
CWUVOK uv_ok_h 0 10f
CWOVOK ov_ok_h 0 10f

.tran 0.1u {20u+5*tseg} 0 0.1u
.save v(vout_src) v(vout) v(uv) v(ov) v(vref) v(vin) v(uv_ok_h) v(ov_ok_h) i(VICMP)

.control
run

* ramp windows from the run itself; a missing crossing fails its measure and voids the run
let vset_run = v(vout_src)[0]
let vref_run = v(vref)[0]
let vth = 0.5*v(vin)[0]
let tseg_run = (time[length(time) - 1] - 20u)/5
let t_bottom = 20u + tseg_run
let t_top = 20u + 3*tseg_run

* trip points, vout rising then falling
meas tran vout_uv_rise find v(vout) when v(uv_ok_h)=$&vth rise=1 from=$&t_bottom to=$&t_top
meas tran vout_ov_rise find v(vout) when v(ov_ok_h)=$&vth fall=1 from=$&t_bottom to=$&t_top
meas tran vout_ov_fall find v(vout) when v(ov_ok_h)=$&vth rise=1 from=$&t_top
meas tran vout_uv_fall find v(vout) when v(uv_ok_h)=$&vth fall=1 from=$&t_top

* the same crossings at the comparator inputs
meas tran uv_at_rise find v(uv) when v(uv_ok_h)=$&vth rise=1 from=$&t_bottom to=$&t_top
meas tran ov_at_rise find v(ov) when v(ov_ok_h)=$&vth fall=1 from=$&t_bottom to=$&t_top
meas tran ov_at_fall find v(ov) when v(ov_ok_h)=$&vth rise=1 from=$&t_top
meas tran uv_at_fall find v(uv) when v(uv_ok_h)=$&vth fall=1 from=$&t_top

* comparator current with both outputs high, before the sweep
meas tran icmp avg i(VICMP) from=10u to=20u

let uv_fall_pct = 100*(vout_uv_fall/vset_run - 1)
let uv_rise_pct = 100*(vout_uv_rise/vset_run - 1)
let ov_rise_pct = 100*(vout_ov_rise/vset_run - 1)
let ov_fall_pct = 100*(vout_ov_fall/vset_run - 1)
let hyst_uv_mv = 1000*(uv_at_rise - uv_at_fall)
let hyst_ov_mv = 1000*(ov_at_rise - ov_at_fall)
let offset_uv_mv = 1000*((uv_at_rise + uv_at_fall)/2 - vref_run)
let offset_ov_mv = 1000*((ov_at_rise + ov_at_fall)/2 - vref_run)
let icmp_ua = 1e6*icmp

echo "uv_fall_pct = $&uv_fall_pct"
echo "uv_rise_pct = $&uv_rise_pct"
echo "ov_rise_pct = $&ov_rise_pct"
echo "ov_fall_pct = $&ov_fall_pct"
echo "hyst_uv_mv = $&hyst_uv_mv"
echo "hyst_ov_mv = $&hyst_ov_mv"
echo "offset_uv_mv = $&offset_uv_mv"
echo "offset_ov_mv = $&offset_ov_mv"
echo "icmp_ua = $&icmp_ua"
.endc

.end
