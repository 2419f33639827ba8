* pass_device: PMOS pass transistor with gate pull-up and output discharge
.subckt pass_device vin vss gate vout pass_en_h dis_h

XMP vout gate vin vin sg13_hv_pmos w=3000u l=0.45u ng=300
* 300 fingers of 10 um; about 0.3 V of overdrive at 10 mA, so it stays saturated with 0.42 V across it at slow

* gate pull-up, on whenever pass_en_h is low
XMU gate pass_en_h vin vin sg13_hv_pmos w=2u l=0.45u ng=1

* output discharge
XMDS vout dis_h dsrc vss sg13_hv_nmos w=20u l=0.45u ng=2
XRDS dsrc vss vss rppd w=4u l=4.4u b=0
* about 300 ohm in rppd sets 3 to 4 mA at 1.2 V and keeps the switch's share small; the
* resistor sits at the foot so that its node rests at vss while the switch is off

.ends pass_device
