level shifter, vcore monitor and level-down timing, hold and static current

.include ../spice/level_shifter.spice
.include ../spice/vcore_monitor.spice
.include ../spice/level_down.spice

* vcore sits at 0 until 10 us, ramps to 0.6 V by 20 us and stays there to 30 us, then rises to
* {vcore} by 32 us. The logic input follows vcore all that time, so the shifter would drive y_h high
* if the hold let it. a then falls at 40 us and rises at 45 us.

* supplies
vsupply supply 0 {vdd}
rsupply supply vin 10
vsupply_core supply_core 0 pwl(0 0 10u 0 20u 0.6 30u 0.6 32u {vcore})
rsupply_core supply_core vcore 10

* Decoupling on both rails. Without it the fast corner stops with a too-small timestep on vin
* when the hold releases.
cvin vin 0 20p
cvcore vcore 0 20p

* logic input through a standard cell
vlogic logic 0 pwl(0 0 10u 0 20u 0.6 30u 0.6 32u {vcore} 40u {vcore} 40.002u 0 45u 0 45.002u {vcore})
rlogic logic a 1k
xb a_buf a vcore 0 sg13g2_buf_1

* blocks, with an ammeter in each vin pin
vshift_pin vin shift_vin 0
xshift vcore shift_vin 0 hold a_buf y_h level_shifter
vmon_pin vin mon_vin 0
xmon mon_vin 0 vcore hold vcore_monitor
xdown vin vcore 0 y_h y level_down

* hold line to the other fifteen shifters
chold hold 0 50f

* y_h load: switch gates and wire, about 20 fF
xloadn 0 y_h 0 0 sg13_hv_nmos w=2u l=0.45u
xloadn2 0 y_h 0 0 sg13_hv_nmos w=2u l=0.45u
xloadp vin y_h vin vin sg13_hv_pmos w=2u l=0.4u
cwire_h y_h 0 10f

* y load: one standard-cell input
xcell y_cell y vcore 0 sg13g2_buf_1

.control
save time v(a_buf) v(y_h) v(y) v(hold) v(vin) v(vcore) i(vshift_pin) i(vmon_pin)
tran 0.5n 56u 0 20n

* An aborted transient leaves the windows below empty, so nothing is printed then.
let last = length(time) - 1
let complete = time[last] gt 55.9u
let vin_level = v(vin)[last]
let core_level = v(vcore)[last]
let vin_half = 0.5 * vin_level
let core_half = 0.5 * core_level

* hold, vcore at 0 and at 0.6 V
let held = (time gt 0.5u) * (time lt 30u)
let held_max = vecmax(v(y_h) * held)
let hold_ok = held_max lt 0.1

* delays
meas tran fall_s trig v(a_buf) val=$&core_half fall=1 td=35u targ v(y_h) val=$&vin_half fall=1 td=35u
meas tran rise_s trig v(a_buf) val=$&core_half rise=1 td=42u targ v(y_h) val=$&vin_half rise=1 td=42u
meas tran down_fall_s trig v(y_h) val=$&vin_half fall=1 td=35u targ v(y) val=$&core_half fall=1 td=35u
meas tran down_rise_s trig v(y_h) val=$&vin_half rise=1 td=42u targ v(y) val=$&core_half rise=1 td=42u
let ls_rise = rise_s * 1e9
let ls_fall = fall_s * 1e9
let ld_delay = down_fall_s * 1e9
if down_rise_s > down_fall_s
  let ld_delay = down_rise_s * 1e9
end

* static currents, a low from 43 us and high from 52 us
let low_window = (time gt 43u) * (time lt 44.9u)
let high_window = (time gt 52u) * (time lt 55.9u)
let off_window = (time gt 2u) * (time lt 9.9u)
let shift_low = vecmax(abs(i(vshift_pin)) * low_window)
let shift_high = vecmax(abs(i(vshift_pin)) * high_window)
let ls_static = shift_low * 1e9
if shift_high > shift_low
  let ls_static = shift_high * 1e9
end
let mon_up = vecmax(abs(i(vmon_pin)) * high_window)
let mon_off = vecmax(abs(i(vmon_pin)) * off_window)
let mon_static = mon_up * 1e9
if mon_off > mon_up
  let mon_static = mon_off * 1e9
end

if complete
  echo "ls_rise_ns = $&ls_rise"
  echo "ls_fall_ns = $&ls_fall"
  echo "ld_delay_ns = $&ld_delay"
  echo "ls_static_na = $&ls_static"
  echo "hold_ok = $&hold_ok"
  echo "hold_max_v = $&held_max"
  echo "mon_static_na = $&mon_static"
else
  echo "transient stopped early, no figures"
end
.endc

.end
