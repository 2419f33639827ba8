* core.inc: bias, core and pass device with the controls held at their ON levels for vset,
* driven through sg13g2 buffers on vcore and the level shifters, supplies and reference
* The core's vout pin is vsense, so a bench can break the loop there or close it. A deck that
* includes this file also includes level_shifter.spice and vcore_monitor.spice.

.param sel5={vset < 1.05 ? 1 : 0}
.param sel6={(vset >= 1.05) && (vset < 1.15) ? 1 : 0}
.param sel7={vset >= 1.15 ? 1 : 0}

* supplies and reference
Vsup vsup 0 {vdd}
Rsup vsup vin 0.2
Vcsup vcsup 0 {vcore}
Rcsup vcsup vcore 1
Vrefs vrefs 0 0.5
Rref vrefs vref 1k

* control pins through sg13g2 buffers on vcore
Vbias_en bias_en_in 0 {vcore}
XBbias_en bias_en bias_en_in vcore 0 sg13g2_buf_1
Vpass_en pass_en_in 0 {vcore}
XBpass_en pass_en pass_en_in vcore 0 sg13g2_buf_1
Vsoft soft_in 0 0
XBsoft soft soft_in vcore 0 sg13g2_buf_1
Vdis dis_in 0 0
XBdis dis dis_in vcore 0 sg13g2_buf_1
Vtap0 tap0_in 0 0
XBtap0 tap0 tap0_in vcore 0 sg13g2_buf_1
Vtap1 tap1_in 0 0
XBtap1 tap1 tap1_in vcore 0 sg13g2_buf_1
Vtap2 tap2_in 0 0
XBtap2 tap2 tap2_in vcore 0 sg13g2_buf_1
Vtap3 tap3_in 0 0
XBtap3 tap3 tap3_in vcore 0 sg13g2_buf_1
Vtap4 tap4_in 0 0
XBtap4 tap4 tap4_in vcore 0 sg13g2_buf_1
Vtap5 tap5_in 0 {vcore*sel5}
XBtap5 tap5 tap5_in vcore 0 sg13g2_buf_1
Vtap6 tap6_in 0 {vcore*sel6}
XBtap6 tap6 tap6_in vcore 0 sg13g2_buf_1
Vtap7 tap7_in 0 {vcore*sel7}
XBtap7 tap7 tap7_in vcore 0 sg13g2_buf_1
Vpgsel0 pgsel0_in 0 {vcore*sel5}
XBpgsel0 pgsel0 pgsel0_in vcore 0 sg13g2_buf_1
Vpgsel1 pgsel1_in 0 {vcore*sel6}
XBpgsel1 pgsel1 pgsel1_in vcore 0 sg13g2_buf_1
Vpgsel2 pgsel2_in 0 {vcore*sel7}
XBpgsel2 pgsel2 pgsel2_in vcore 0 sg13g2_buf_1

* shifters up, held off while vcore is low
XMON vin 0 vcore hold_h vcore_monitor
XLS_bias_en vcore vin 0 hold_h bias_en en_h level_shifter
XLS_pass_en vcore vin 0 hold_h pass_en pass_en_h level_shifter
XLS_soft vcore vin 0 hold_h soft soft_h level_shifter
XLS_dis vcore vin 0 hold_h dis dis_h level_shifter
XLS_tap0 vcore vin 0 hold_h tap0 tap_h0 level_shifter
XLS_tap1 vcore vin 0 hold_h tap1 tap_h1 level_shifter
XLS_tap2 vcore vin 0 hold_h tap2 tap_h2 level_shifter
XLS_tap3 vcore vin 0 hold_h tap3 tap_h3 level_shifter
XLS_tap4 vcore vin 0 hold_h tap4 tap_h4 level_shifter
XLS_tap5 vcore vin 0 hold_h tap5 tap_h5 level_shifter
XLS_tap6 vcore vin 0 hold_h tap6 tap_h6 level_shifter
XLS_tap7 vcore vin 0 hold_h tap7 tap_h7 level_shifter
XLS_pgsel0 vcore vin 0 hold_h pgsel0 pgsel_h0 level_shifter
XLS_pgsel1 vcore vin 0 hold_h pgsel1 pgsel_h1 level_shifter
XLS_pgsel2 vcore vin 0 hold_h pgsel2 pgsel_h2 level_shifter

* regulator
XB vin 0 en_h pbias nbias bias_ok_h bias
XC vin 0 pbias nbias vref vsense gate soft_h ilim_h pass_en_h uv ov
+ tap_h0 tap_h1 tap_h2 tap_h3 tap_h4 tap_h5 tap_h6 tap_h7 pgsel_h0 pgsel_h1 pgsel_h2 ldo_core
XP vin 0 gate vout pass_en_h dis_h nbias pass_device
Cgate gate 0 20f
* pgood comparator inputs
Cuv uv 0 50f
Cov ov 0 50f

.nodeset v(vout)={vset} v(vsense)={vset} v(pbias)={vdd-0.9} v(nbias)=0.7
