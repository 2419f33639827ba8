bias start-up from en_h and from a vin ramp

.include ../spice/bias.spice
.include ../spice/level_down.spice

* Two copies side by side in one transient. Copy a has vin up, en_h rising at 2 us and falling at
* 30 us. Copy b sees vin ramp from 0 at 2 us to {vdd} at 12 us with en_h tied to its vin.

* supplies
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vin_a 10
vsupply_b supply_b 0 pwl(0 0 2u 0 12u {vdd})
rsupply_b supply_b vin_b 10
vsupply_core supply_core 0 {vcore}
rsupply_core supply_core vcore 10

* enables
venable_a enable_a 0 pulse(0 {vdd} 2u 5n 5n 28u 100u)
renable_a enable_a en_a 1k
renable_b vin_b en_b 1k

* blocks, with an ammeter in each vin pin
vblock_a vin_a pin_a 0
xbias_a pin_a 0 en_a pbias_a nbias_a ok_a bias
vblock_b vin_b pin_b 0
xbias_b pin_b 0 en_b pbias_b nbias_b ok_b bias

* wire loads
cpbias_a pbias_a 0 50f
cnbias_a nbias_a 0 30f
cpbias_b pbias_b 0 50f
cnbias_b nbias_b 0 30f

* pbias loads: amplifier tail and four comparator units, one unit through an ammeter
xtail_a 0 pbias_a vin_a vin_a sg13_hv_pmos w=40u l=2u ng=10
xcmp1_a 0 pbias_a vin_a vin_a sg13_hv_pmos w=4u l=2u
xcmp2_a 0 pbias_a vin_a vin_a sg13_hv_pmos w=4u l=2u
xcmp3_a 0 pbias_a vin_a vin_a sg13_hv_pmos w=4u l=2u
xcmp4_a unit_a pbias_a vin_a vin_a sg13_hv_pmos w=4u l=2u
vunit_a unit_a 0 0
xtail_b 0 pbias_b vin_b vin_b sg13_hv_pmos w=40u l=2u ng=10
xcmp1_b 0 pbias_b vin_b vin_b sg13_hv_pmos w=4u l=2u
xcmp2_b 0 pbias_b vin_b vin_b sg13_hv_pmos w=4u l=2u
xcmp3_b 0 pbias_b vin_b vin_b sg13_hv_pmos w=4u l=2u
xcmp4_b unit_b pbias_b vin_b vin_b sg13_hv_pmos w=4u l=2u
vunit_b unit_b 0 0

* nbias loads: driver minimum current and soft-mode reference
xdrv1_a vin_a nbias_a 0 0 sg13_hv_nmos w=2u l=2u
xdrv2_a vin_a nbias_a 0 0 sg13_hv_nmos w=2u l=2u
xsoft_a vin_a nbias_a 0 0 sg13_hv_nmos w=2u l=2u
xdrv1_b vin_b nbias_b 0 0 sg13_hv_nmos w=2u l=2u
xdrv2_b vin_b nbias_b 0 0 sg13_hv_nmos w=2u l=2u
xsoft_b vin_b nbias_b 0 0 sg13_hv_nmos w=2u l=2u

* status path to the sequencer
xdown_a vin_a vcore 0 ok_a ok_core_a level_down
xbuf_a ok_logic_a ok_core_a vcore 0 sg13g2_buf_1
xdown_b vin_b vcore 0 ok_b ok_core_b level_down
xbuf_b ok_logic_b ok_core_b vcore 0 sg13g2_buf_1

.control
save time i(vunit_a) i(vunit_b) i(vblock_a) i(vblock_b) v(ok_a) v(ok_b) v(vin_a) v(vin_b) @n.xbias_a.xtrk2.nsg13_hv_pmos[ids]
tran 5n 40u 0 20n

* An aborted transient would give a false final value, so nothing is printed then.
let last = length(time) - 1
let complete = time[last] gt 39.9u
let unit_a = i(vunit_a)
let unit_b = i(vunit_b)
let on_a = (time gt 29u) * (time lt 29.9u)
let final_a = vecmax(unit_a * on_a)
let final_b = unit_b[last]

* settling, last sample outside 10% of final
let outside_a = (abs(unit_a - final_a) gt (0.1 * final_a)) * (time lt 29.9u)
let outside_b = abs(unit_b - final_b) gt (0.1 * final_b)
let settle_a = vecmax(time * outside_a)
let settle_b = vecmax(time * outside_b)
let startup_en = (settle_a - 2u) * 1e6
let startup_ramp = (settle_b - 12u) * 1e6

* A copy that settles before its ramp ends counts as 0 us.
if startup_ramp < 0
  let startup_ramp = 0
end
let startup = startup_en
if startup_ramp > startup_en
  let startup = startup_ramp
end

* supply currents, off before en_h rises and after it falls
let block_a = i(vblock_a)
let block_b = i(vblock_b)
let off_a = (time gt 1u) * (time lt 1.9u) + (time gt 38u) * (time lt 39.9u)
let ioff = vecmax(abs(block_a) * off_a) * 1e9
let iq = vecmax(block_a * on_a) * 1e6
let iq_ramp = block_b[last] * 1e6

* status, high while on in both copies and low again once copy a is off
let ok_on_a = vecmax(v(ok_a) * on_a) gt (0.5 * v(vin_a)[last])
let ok_on_b = v(ok_b)[last] gt (0.5 * v(vin_b)[last])
let ok = ok_on_a * ok_on_b
let ok_off = v(ok_a)[last] lt (0.1 * v(vin_a)[last])
let ibias = final_a * 1e6
let ibias_ramp = final_b * 1e6

* start-up trickle's channel current into nbias, on and then off again in copy a
let trickle = abs(@n.xbias_a.xtrk2.nsg13_hv_pmos[ids])
let trickle_on = vecmax(trickle * on_a) * 1e9
let trickle_off = vecmax(trickle * ((time gt 38u) * (time lt 39.9u))) * 1e9

* A copy stuck near zero current has no start-up time, so none is printed.
if complete
  if (final_a gt 0.2u) * (final_b gt 0.2u)
    echo "startup_us = $&startup"
    echo "startup_en_us = $&startup_en"
    echo "startup_ramp_us = $&startup_ramp"
  else
    echo "bias current stuck below 0.2 uA, no start-up time"
  end
  echo "ibias_ua = $&ibias"
  echo "ibias_ramp_ua = $&ibias_ramp"
  echo "iq_bias_ua = $&iq"
  echo "iq_bias_ramp_ua = $&iq_ramp"
  echo "ioff_bias_na = $&ioff"
  echo "bias_ok = $&ok"
  echo "bias_off_ok = $&ok_off"
  echo "trickle_on_na = $&trickle_on"
  echo "trickle_off_na = $&trickle_off"
else
  echo "transient stopped early, no figures"
end
.endc

.end
