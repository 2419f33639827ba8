* pgood: window trip points of the feedback string and pgood_comparator, vout swept down and up

.include ../spice/feedback_string.spice
.include ../spice/pgood_comparator.spice
.include ../spice/level_down.spice

.param vset=1.2

* window and fb tap for the setting
.param sel10={vset < 1.05 ? 1 : 0}
.param sel11={vset >= 1.05 && vset < 1.15 ? 1 : 0}
.param sel12={vset >= 1.15 ? 1 : 0}

* supplies
VVIN vin_src 0 {vdd}
RVIN vin_src vin 0.2
CVIN vin 0 10p
VVCORE vcore_src 0 {vcore}
RVCORE vcore_src vcore 1
CVCORE vcore 0 10p

* reference
VREF vref_src 0 0.5
RREF vref_src vref 1k
CREF vref 0 100p

* the bias block, enabled, with the wire loads of its lines across the macro
.include ../spice/bias.spice
VBEN bias_en_src 0 {vdd}
RBEN bias_en_src bias_en_h 1k
VIBIAS vin vin_bias 0
XBIAS vin_bias 0 bias_en_h pbias nbias bias_ok_h bias
CWPB pbias 0 40f
CWNB nbias 0 30f

* vout from the setting down to 0.9 of it, up to 1.1 and back to the setting as sw goes from 0
* to 4, so one dc sweep covers all four trips, every point starts from the last, and the sweep
* starts where both windows are good
VSW sw 0 dc 0
BOUT vout_src 0 v = {vset}*(1 + 0.1*(v(sw) < 1 ? -v(sw) : (v(sw) < 3 ? v(sw) - 2 : 4 - v(sw))))
VSETMARK vset_mark 0 {vset}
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
XFBL ea_out fb ea_cs ea_cs sg13_hv_pmos w=16u l=2u ng=4

* status lines down to vcore
XLDUV vin vcore 0 uv_ok_h uv_ok level_down
XLDOV vin vcore 0 ov_ok_h ov_ok level_down

* wire loads
CWUV uv 0 20f
CWOV ov 0 20f
CWUVOK uv_ok_h 0 10f
CWOVOK ov_ok_h 0 10f

* the sequencer's pins, as in the macro: 5 fF of wire into the d_cosim input bridge
CINUV uv_ok 0 5f
CINOV ov_ok 0 5f

* At a trip the solution jumps branches, which took more than the default 50 iterations at fast
.option itl1=1000 itl2=1000

* Trip points come from one dc sweep in steps of 0.02% of the setting. Each point starts from
* the last solution, so the comparators hold their state until the hysteresis lets go, and a
* trip is read without the delay that a ramp adds. The sweep starts at the setting, where both
* comparators sit far from a trip, because an operating point from scratch at 0.9 of the setting
* fell back to ngspice's transient operating point. The measurement refuses any run with that
* fall-back, since its state is not defined.
.nodeset v(xcmp.us2)=0 v(xcmp.os2)=0 v(uv_ok_h)={vdd} v(ov_ok_h)={vdd}

.control
dc VSW 0 4 0.002

let vs = v(vset_mark)[0]
let threshold = 0.5*v(vin)[0]
set threshold = $&threshold

* currents at the setting, uv_ok_h and ov_ok_h both high
meas dc icmp find i(VICMP) at=0
meas dc ibias find i(VIBIAS) at=0
let icmp_ua = 1e6*icmp
let ibias_ua = 1e6*ibias
echo "icmp_ua = $&icmp_ua"
echo "ibias_ua = $&ibias_ua"

* output falling, then rising through both windows, then falling
meas dc vout_uv_fall find v(vout) when v(uv_ok_h)=$threshold fall=1
meas dc uv_at_fall find v(uv) when v(uv_ok_h)=$threshold fall=1
meas dc vout_uv_rise find v(vout) when v(uv_ok_h)=$threshold rise=1
meas dc uv_at_rise find v(uv) when v(uv_ok_h)=$threshold rise=1
meas dc vout_ov_rise find v(vout) when v(ov_ok_h)=$threshold fall=1
meas dc ov_at_rise find v(ov) when v(ov_ok_h)=$threshold fall=1
meas dc vout_ov_fall find v(vout) when v(ov_ok_h)=$threshold rise=1
meas dc ov_at_fall find v(ov) when v(ov_ok_h)=$threshold rise=1

let uv_fall_pct = 100*(vout_uv_fall/vs - 1)
let uv_rise_pct = 100*(vout_uv_rise/vs - 1)
let ov_rise_pct = 100*(vout_ov_rise/vs - 1)
let ov_fall_pct = 100*(vout_ov_fall/vs - 1)
let hyst_uv_mv = 1000*(uv_at_rise - uv_at_fall)
let hyst_ov_mv = 1000*(ov_at_rise - ov_at_fall)
let offset_uv_mv = 1000*((uv_at_rise + uv_at_fall)/2 - 0.5)
let offset_ov_mv = 1000*((ov_at_rise + ov_at_fall)/2 - 0.5)
echo "uv_fall_pct = $&uv_fall_pct"
echo "uv_rise_pct = $&uv_rise_pct"
echo "ov_rise_pct = $&ov_rise_pct"
echo "ov_fall_pct = $&ov_fall_pct"
echo "hyst_uv_mv = $&hyst_uv_mv"
echo "hyst_ov_mv = $&hyst_ov_mv"
echo "offset_uv_mv = $&offset_uv_mv"
echo "offset_ov_mv = $&offset_ov_mv"
.endc

.end
