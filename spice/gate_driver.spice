* gate_driver: NMOS common-source stage into a diode copy of the pass device
.subckt gate_driver vin vss nbias in gate soft_h ilim_h pass_en_h

* diode load, one finger of the pass device
XMD gate gate vin vin sg13_hv_pmos w=10u l=0.45u ng=1
* exactly one 10 um finger of the 300-finger pass device, so the pass current is 300 times the driver's

* degenerated driver with its current cap at the foot
XMN gate in dsrc vss sg13_hv_nmos w=32u l=0.5u ng=4
XRN dsrc csrc vss rppd w=1u l=19u b=0
XMS csrc capg vss vss sg13_hv_nmos w=160u l=2u ng=16
* XMN runs near weak inversion and the 5 kohm rppd sets its gm at high load, which holds the
* crossover at 10 mA to a resistor instead of the NMOS corner and leaves headroom at slow
* XMS: 80 NMOS bias units with the source at vss, so with its gate on nbias it mirrors at most
* 80 uA (about 24 mA out); with its gate at vin it is a switch of about 100 ohm

* cap gate: nbias in soft mode, vin otherwise
XMSW capg soft_h nbias vss sg13_hv_nmos w=1u l=0.45u ng=1
XMSU capg soft_h vin vin sg13_hv_pmos w=1u l=0.45u ng=1

* driver input held low while the pass device is off
XMIH in pass_en_hb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XPI1 pass_en_hb pass_en_h vin vin sg13_hv_pmos w=1u l=0.45u ng=1
XNI1 pass_en_hb pass_en_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* limit flag, biased only in soft mode
XPI2 soft_hb soft_h vin vin sg13_hv_pmos w=1u l=0.45u ng=1
XNI2 soft_hb soft_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMCE copy_src soft_hb vin vin sg13_hv_pmos w=4u l=0.45u ng=1
XMCP sense gate copy_src vin sg13_hv_pmos w=2u l=0.45u ng=1
XMKE sense soft_h ksrc vss sg13_hv_nmos w=1u l=0.45u ng=1
XMKR ksrc nbias vss vss sg13_hv_nmos w=20u l=2u ng=10
XMKO sense soft_hb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* XMCP copies a fifth of the diode current against ten bias units, so sense rises once the
* driver passes about 50 uA, well under the 80 uA cap. A tenth against seven units (70 uA) never
* tripped at tt, slow or slow_cold: the 1 um copy and its enable's drop left it 15% short.
* XMCE is wide so that its drop stays small against the copy's V_SG
XPS1 sense_b sense vin vin sg13_hv_pmos w=1u l=0.45u ng=1
XNS1 sense_b sense vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XPN1 nor_mid sense_b vin vin sg13_hv_pmos w=2u l=0.45u ng=1
XPN2 ilim_h soft_hb nor_mid vin sg13_hv_pmos w=2u l=0.45u ng=1
XNN1 ilim_h sense_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XNN2 ilim_h soft_hb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends gate_driver
