* vin-domain status line down to vcore

.subckt level_down vin vcore vss a_h y

* vin is not used inside. The port is kept so that every shifter has the same supplies.

* first stage on vcore
xp1 y_b a_h vcore vcore sg13_hv_pmos w=1u l=0.4u    $ off whenever a_h is high, since vin is at least vcore
xn1 y_b a_h vss vss sg13_hv_nmos w=0.5u l=0.45u     $ full vin gate drive, minimum length

* output stage
xp2 y y_b vcore vcore sg13_hv_pmos w=2u l=0.4u      $ drives one standard-cell input
xn2 y y_b vss vss sg13_hv_nmos w=1u l=0.45u     $ half the PMOS width for even edges

.ends level_down
