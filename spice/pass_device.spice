* pass_device: PMOS pass transistor with gate pull-up and output discharge
.subckt pass_device vin vss gate vout pass_en_h dis_h nbias

XMP vout gate vin vin sg13_hv_pmos w=3000u l=0.45u ng=300
* 300 fingers of 10 um; about 0.3 V of overdrive at 10 mA, so it stays saturated with 0.42 V across it at slow

* gate pull-up, on whenever pass_en_h is low
XMU gate pass_en_h vin vin sg13_hv_pmos w=2u l=0.45u ng=1

* output discharge
XMDS vout dis_h dsrc vss sg13_hv_nmos w=20u l=0.45u ng=2
XRDS dsrc vss vss rppd w=4u l=4.4u b=0
* about 300 ohm in rppd; the whole path measures about 910 ohm, 1.3 mA at 1.2 V (model bench,
* tt), so the switch with 1.4 V of gate drive takes two thirds; the resistor sits at the foot so
* that its node rests at vss while the switch is off

* minimum load, ten bias units
XMBL vout nbias vss vss sg13_hv_nmos w=20u l=2u ng=10
* 10 uA keeps the driver above about 30 nA at no load. Below that the amplifier's output
* falls to 0.17 V at ff and 105 C, its mirror leaves saturation, and the output sits 2.8% high.
* nbias is at vss while the bias is off, so it draws nothing in power-down.

.ends pass_device
