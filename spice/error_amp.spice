* error_amp: PMOS-input differential pair with an NMOS mirror load
.subckt error_amp vin vss pbias vp vn mir out

* tail, ten bias units
XMT cs pbias vin vin sg13_hv_pmos w=40u l=2u ng=10
* ten 1 uA units (8.0 uA at tt in the model bench); W/L of 2 keeps V_SD(sat) near 0.1 V at slow_cold

* input pair in its own well tied to cs
XM1 mir vp cs cs sg13_hv_pmos w=16u l=2u ng=4
XM2 out vn cs cs sg13_hv_pmos w=16u l=2u ng=4
* W/L of 8 at 4 uA runs the pair near weak inversion for gm and headroom; 32 um2 each for offset

* mirror load, diode on the vp side
XM3 mir mir vss vss sg13_hv_nmos w=16u l=4u ng=4
XM4 out mir vss vss sg13_hv_nmos w=16u l=4u ng=4
* W/L of 4 gives gm near 60 uS at 4 uA, so the Cfb pole sits above its zero; long L for gain and matching

.ends error_amp
