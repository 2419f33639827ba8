* vcore control up to vin

.subckt level_shifter vcore vin vss hold_h a y_h

* complement on vcore
xcp a_b a vcore vcore sg13_hv_pmos w=1u l=0.4u        $ minimum length, twice the NMOS width for even edges
xcn a_b a vss vss sg13_hv_nmos w=0.5u l=0.45u         $ minimum length

* latch on vin
xna latch_b a vss vss sg13_hv_nmos w=2u l=0.45u       $ wide, wins with 1.08 V of gate drive against a 1.98 V latch
xnb latch a_b vss vss sg13_hv_nmos w=2u l=0.45u       $ as xna
xpa latch_b latch vin vin sg13_hv_pmos w=0.5u l=1u    $ weak and long, so the inputs always flip it
xpb latch latch_b vin vin sg13_hv_pmos w=0.5u l=1u    $ as xpa

* output, y_h = a and not hold_h
xop1 hold_stack hold_h vin vin sg13_hv_pmos w=2u l=0.4u    $ series pair, twice the width of a single pull-up
xop2 y_h latch_b hold_stack vin sg13_hv_pmos w=2u l=0.4u   $ series pair
xon1 y_h latch_b vss vss sg13_hv_nmos w=1u l=0.45u         $ drives about 20 fF of switch gates
xon2 y_h hold_h vss vss sg13_hv_nmos w=1u l=0.45u          $ as xon1

* With vcore absent the latch floats, so hold_h alone keeps y_h at 0. The latch is not reset by
* hold_h, because a reset would fight the input NMOS while vcore is partly up.

.ends level_shifter
