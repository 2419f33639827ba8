* ldo_core: error amplifier, gate driver, Cfb and feedback string
.subckt ldo_core vin vss pbias nbias vref vout gate soft_h ilim_h pass_en_h uv ov
+ tap_h0 tap_h1 tap_h2 tap_h3 tap_h4 tap_h5 tap_h6 tap_h7 pgsel_h0 pgsel_h1 pgsel_h2

XEA vin vss pbias vref fb mir out error_amp
XGD vin vss nbias out gate soft_h ilim_h pass_en_h gate_driver
XFB vout vss fb uv ov tap_h0 tap_h1 tap_h2 tap_h3 tap_h4 tap_h5 tap_h6 tap_h7
+ pgsel_h0 pgsel_h1 pgsel_h2 feedback_string

* Cfb, output to the mirror's diode node
XCFB mir vout cap_cmim w=81.5u l=81.5u
* 6640 um2 at 1.5 fF/um2 gives 10 pF; the bottom plate is on vout, so its parasitic stays off mir

* wire loads
CWOUT out vss 5f
CWFB fb vss 10f
CWMIR mir vss 5f

.ends ldo_core
