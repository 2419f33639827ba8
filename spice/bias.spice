* Constant-gm bias, 1 uA a branch

.subckt bias vin vss en_h pbias nbias bias_ok_h

* enable inverter
xenp enable_b en_h vin vin sg13_hv_pmos w=0.5u l=0.5u    $ logic only, near minimum hv length
xenn enable_b en_h vss vss sg13_hv_nmos w=0.5u l=0.5u    $ logic only

* beta multiplier
xm1 nbias nbias vss vss sg13_hv_nmos w=2u l=2u           $ the NMOS unit, diode, sets nbias
xm2 pbias nbias source vss sg13_hv_nmos w=8u l=2u ng=4   $ four units, K = 4 gives I R near 75 mV
xm3 nbias pbias vin vin sg13_hv_pmos w=4u l=2u           $ the PMOS unit, feeds the nbias diode
xm4 pbias pbias vin vin sg13_hv_pmos w=4u l=2u           $ the PMOS unit, diode, sets pbias
xrs source vss vss rppd w=0.5u l=18u b=7                 $ 8 x 18 um folded, about 77 kohm for 1 uA at tt

* off state
xpoff pbias en_h vin vin sg13_hv_pmos w=0.5u l=0.5u      $ pulls pbias to vin while en_h is low
xnoff nbias enable_b vss vss sg13_hv_nmos w=0.5u l=0.5u  $ pulls nbias to vss while en_h is low

* start-up trickle
xtrk1 tmid enable_b vin vin sg13_hv_pmos w=0.3u l=40u     $ two long devices in series, about 40 to 150 nA
xtrk2 nbias enable_b tmid vin sg13_hv_pmos w=0.3u l=40u   $ into the nbias diode while en_h is high

* The trickle leaves the zero-current state no DC solution, so the loop always climbs to its
* working point. An earlier start-up switched off through a sensing diode, and that sharp
* turn-off kept operating points of the whole regulator from converging at slow_cold.

* current detector
xpull sense vss vin vin sg13_hv_pmos w=0.3u l=40u        $ 80 to 290 nA, a third or less of the unit
xcopy sense nbias vss vss sg13_hv_nmos w=2u l=2u         $ one mirrored unit against the pull-up

* status output
xokp bias_ok_h sense vin vin sg13_hv_pmos w=0.5u l=1u    $ weak, so a sense lifted by the pull-up alone reads high
xokn bias_ok_h sense vss vss sg13_hv_nmos w=1u l=0.5u    $ strong, so bias_ok_h falls once the copy pulls sense down

.ends bias
