* softcap: pass current at the gate driver's soft-mode cap, output held from 0 to the setting
.include ../spice/bias.spice
.include ../spice/gate_driver.spice
.include ../spice/pass_device.spice
.include ../spice/level_down.spice

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vin 0.2
Vcsup vcsup 0 {vcore}
Rcsup vcsup vcore 1

* controls at vin through 1 kohm, as a shifter leaves them: bias on, pass on, soft mode
Ren vin en_h 1k
Rpe vin pass_en_h 1k
Rsoft vin soft_h 1k
Rdis dis_h 0 1k

* driver input at the top of the amplifier's range (vin less the tail's saturation voltage),
* so the driver sits at its cap
Vin_drive drive 0 {vdd - 0.1}
Rin_drive drive in 10k

* bias, driver and pass device
XB vin 0 en_h pbias nbias bias_ok_h bias
XD vin 0 nbias in gate soft_h ilim_h pass_en_h gate_driver
XP vin 0 gate vout pass_en_h dis_h nbias pass_device

* wire loads, and the sequencer's input on the limit flag
Cgate gate 0 60f
Cnbias nbias 0 30f
Cpbias pbias 0 40f
XLI vin vcore 0 ilim_h ilim level_down
XLIB ilim_b ilim vcore 0 sg13g2_buf_1

* output held through 0.1 ohm, stepped from 0 to 1.2 V
Vhold hold 0 dc 0
Rhold hold vout 0.1

.control
set noaskquit

dc vhold 0 1.2 0.05
let ipass = i(vhold)
let ipass_ma = 1e3*vecmax(ipass)
let ipass_min_ma = 1e3*vecmin(ipass)
let n = length(ipass) - 1
let ilim_low = vecmin(v(ilim_h))
let ilim_ok = ilim_low gt (0.5*v(vin)[n])
echo "cap_ma = $&ipass_ma"
echo "cap_min_ma = $&ipass_min_ma"
echo "ilim_flag = $&ilim_ok"
.endc
.end
