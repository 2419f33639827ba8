* blocks: Cfb as drawn, the window comparators' trip points and the bias start-up
.include @HEADER@
.include @CELLS@

* Cfb: the core's own cap_cmim instances between mir and vout, top plates on cfb_top
@CFB_LINES@
Vcfb cfb_top 0 dc 0 ac 1
Vcfb_bottom cfb_bottom 0 0

* comparators with their own bias
Vsup vsup 0 {vdd}
Rsup vsup vin 0.2
Ren vin en_h 1k
XB vin 0 en_h pbias nbias bias_ok_h bias
Vref vref 0 0.5
Vuv uv 0 0.5
Vov ov 0 0.45
Rcmp vin cmp_en_h 1k
XPG vin 0 pbias vref uv ov cmp_en_h uv_ok_h ov_ok_h pgood_comparator
Cuv uv_ok_h 0 10f
Cov ov_ok_h 0 10f

* bias start-up: a second bias whose enable rises at 1 us, with the comparator's and amplifier's
* tail units as its pbias load
Ven2 en2s 0 pulse(0 {vdd} 1u 5n 5n 1 2)
Ren2 en2s en2 1k
XB2 vin 0 en2 pbias2 nbias2 bias_ok2 bias
XT2 0 pbias2 vin vin sg13_hv_pmos w=40u l=2u ng=10
Cpb2 pbias2 0 50f
Cnb2 nbias2 0 30f
Cok2 bias_ok2 0 10f

* least vin for the bias: a third bias on a slow vin ramp, enabled from its own vin
Vsup3 vin3 0 pwl(0 0 1u 0 61u {vdd})
Ren3 vin3 en3 1k
XB3 vin3 0 en3 pbias3 nbias3 bias_ok3 bias
XT3 0 pbias3 vin3 vin3 sg13_hv_pmos w=40u l=2u ng=10
Cpb3 pbias3 0 50f
Cnb3 nbias3 0 30f
Cok3 bias_ok3 0 10f

.option itl1=1000
.control
set noaskquit
ac lin 1 1meg 1meg
let cfb = mag(i(vcfb))/(2*pi*1e6)
echo "cfb = $&cfb"

op
let halfv = v(vsup)/2
set half = "$&halfv"

* uv comparator: rising and falling trips of uv against vref
dc vuv 0.48 0.52 0.05m
meas dc uv_rise find v(uv) when v(uv_ok_h)=$half rise=1
dc vuv 0.52 0.48 -0.05m
meas dc uv_fall find v(uv) when v(uv_ok_h)=$half fall=1
* ov comparator: ov_ok_h falls as ov rises above vref
alter vuv dc = 0.5
dc vov 0.48 0.52 0.05m
meas dc ov_rise find v(ov) when v(ov_ok_h)=$half fall=1
dc vov 0.52 0.48 -0.05m
meas dc ov_fall find v(ov) when v(ov_ok_h)=$half rise=1

tran 10n 61u
meas tran bias_ok_time when v(bias_ok2)=$half rise=1
let bias_start = bias_ok_time - 1u
echo "bias_start = $&bias_start"
let above = v(bias_ok3) - 0.5*v(vin3)
meas tran bias_vin_time when above=0 rise=1
meas tran bias_vin_min find v(vin3) at=bias_vin_time
.endc
.end
