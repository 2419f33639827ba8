* Holds the shifters while vcore is low

.subckt vcore_monitor vin vss vcore hold_h

* detector
xpull low vss vin vin sg13_hv_pmos w=0.3u l=160u     $ 20 to 70 nA pull-up, sets the static current
xsense low vcore vss vss sg13_hv_nmos w=0.3u l=20u    $ beats the pull-up once vcore passes 0.7 to 1.0 V

* The trip point follows the NMOS threshold. Over the corners and the supply and temperature
* crossings it stays between about 0.68 and 1.0 V, inside the gap from 0.6 V (logic not yet
* trusted) to the 1.08 V minimum of vcore.

* buffer to vin levels
xb1p low_b low vin vin sg13_hv_pmos w=0.5u l=0.5u   $ small, low is a slow node
xb1n low_b low vss vss sg13_hv_nmos w=0.5u l=0.5u   $ small
xb2p hold_h low_b vin vin sg13_hv_pmos w=2u l=0.5u  $ drives sixteen shifter hold inputs
xb2n hold_h low_b vss vss sg13_hv_nmos w=1u l=0.5u  $ as xb2p

.ends vcore_monitor
