* ldo_core cut down to a few devices, as an extraction writes it
.subckt ldo_core vin vss pbias nbias vref vout gate soft_h ilim_h pass_en_h uv ov tap_h0 tap_h1 tap_h2 tap_h3 tap_h4 tap_h5 tap_h6 tap_h7 pgsel_h0 pgsel_h1 pgsel_h2
X4 out mir vss vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X7 mir vref xea_cs xea_cs sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X14 out fb xea_cs xea_cs sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X249 mir vout cap_cmim l=57.7u w=57.7u
X360 mir vout cap_cmim l=57.7u w=57.7u
Cw0 fb mir 1.18801e-15
.ends ldo_core

.subckt pass_device vin vss gate vout pass_en_h dis_h nbias
XMP vout gate vin vin sg13_hv_pmos w=3000u l=0.45u ng=300
.ends pass_device
