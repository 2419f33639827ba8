* pgood_comparator: uv and ov window comparators against vref, with hysteresis
.subckt pgood_comparator vin vss pbias vref uv ov cmp_en_h uv_ok_h ov_ok_h

* enable inverter
XEP en_b cmp_en_h vin vin sg13_hv_pmos w=1u l=0.45u
XEN en_b cmp_en_h vss vss sg13_hv_nmos w=1u l=0.45u

* uv comparator, uv_ok_h high while uv is above vref

* supply switch, off while cmp_en_h is 0
XUS usup en_b vin vin sg13_hv_pmos w=8u l=0.45u
* wide so its 2 uA drops only a few mV and the mirrors stay near 1 uA

* tail, one bias unit
XUT utail pbias usup vin sg13_hv_pmos w=4u l=2u

* input pair in its own well tied to utail
XU1 ua uv utail utail sg13_hv_pmos w=40u l=4u ng=8
XU2 ub vref utail utail sg13_hv_pmos w=40u l=4u ng=8
* W/L of 10 at 0.5 uA keeps the pair in weak inversion; 160 um2 each for 0.5 mV offset sigma

* mirror load
XU3 ua ua vss vss sg13_hv_nmos w=2u l=16u
XU4 ub ua vss vss sg13_hv_nmos w=2u l=16u
* W/L of 1/8 runs near 0.3 V overdrive, so the mirror's mismatch counts a quarter of the pair's

* hysteresis current, into ub while us2 is low and into ua while it is high
XU5 uhyst pbias usup vin sg13_hv_pmos w=1u l=20u
XU6 ub us2 uhyst vin sg13_hv_pmos w=4u l=2u
XU7 ua vref uhyst vin sg13_hv_pmos w=4u l=2u
* 1/40 of a unit, about 25 nA, shifts each trip by 2 nUT x 25 nA / 1 uA, so about 5 mV in all
* XU6 and XU7 steer as a pair against the fixed 0.5 V on vref. Gating XU7 from the output left
* a moment with both off, when uhyst flew up to vin and kicked the output past its rail.
* The body on vin keeps XU7 off while XU6 ties uhyst to ub. In their own well on uhyst, XU7
* turned on from ub at 105 C and the hysteresis grew to 11 to 18 mV. 4u/2u turn over more
* smoothly than 1u/0.45u, which stalled ngspice at some trips.

* second stage against one bias unit
XU8 us2 ub vss vss sg13_hv_nmos w=2u l=2u
XU9 us2 pbias usup vin sg13_hv_pmos w=4u l=2u
XU10 us2 en_b vss vss sg13_hv_nmos w=1u l=0.45u
XCU2 us2 vss cap_cmim w=3.6u l=3.6u
* about 20 fF, so the second stage's 1 uA sets a 40 ns edge and the hysteresis loop turns over
* in steps that the simulator resolves
* XU8 is kept small to keep ub light and fast; the first stage's 60 dB leaves its threshold under 0.2 mV at the input

* output gate, uv_ok_h = not (us2 or en_b)
XU11 uo1 us2 vin vin sg13_hv_pmos w=2u l=0.45u
XU12 uv_ok_h en_b uo1 vin sg13_hv_pmos w=2u l=0.45u
XU13 uv_ok_h us2 vss vss sg13_hv_nmos w=1u l=0.45u
XU14 uv_ok_h en_b vss vss sg13_hv_nmos w=1u l=0.45u

* ov comparator, ov_ok_h high while ov is below vref

* supply switch
XOS osup en_b vin vin sg13_hv_pmos w=8u l=0.45u

* tail
XOT otail pbias osup vin sg13_hv_pmos w=4u l=2u

* input pair, ov on the output side
XO1 oa vref otail otail sg13_hv_pmos w=40u l=4u ng=8
XO2 ob ov otail otail sg13_hv_pmos w=40u l=4u ng=8

* mirror load
XO3 oa oa vss vss sg13_hv_nmos w=2u l=16u
XO4 ob oa vss vss sg13_hv_nmos w=2u l=16u

* hysteresis current
XO5 ohyst pbias osup vin sg13_hv_pmos w=1u l=20u
XO6 ob os2 ohyst vin sg13_hv_pmos w=4u l=2u
XO7 oa vref ohyst vin sg13_hv_pmos w=4u l=2u

* second stage
XO8 os2 ob vss vss sg13_hv_nmos w=2u l=2u
XO9 os2 pbias osup vin sg13_hv_pmos w=4u l=2u
XO10 os2 en_b vss vss sg13_hv_nmos w=1u l=0.45u
XCO2 os2 vss cap_cmim w=3.6u l=3.6u

* output gate
XO11 oo1 os2 vin vin sg13_hv_pmos w=2u l=0.45u
XO12 ov_ok_h en_b oo1 vin sg13_hv_pmos w=2u l=0.45u
XO13 ov_ok_h os2 vss vss sg13_hv_nmos w=1u l=0.45u
XO14 ov_ok_h en_b vss vss sg13_hv_nmos w=1u l=0.45u

.ends pgood_comparator
