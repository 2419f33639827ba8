* powerdown: supply current with the regulator off
.include ../spice/sarsen_rail_analog.spice
.param vset=1.2 esr=0 ctl_on=0
.include settled.inc

.tran 100n 200u
.control
set noaskquit
run
let isup = -i(vsup) - i(vcsup)
let ivin = -i(vsup)
meas tran ioff_avg avg isup from=150u to=200u
meas tran ivin_avg avg ivin from=150u to=200u
meas tran vout_off avg v(vout) from=150u to=200u
let ioff_ua = ioff_avg*1e6
let ivin_ua = ivin_avg*1e6
echo "ioff_ua = $&ioff_ua"
echo "ivin_ua = $&ivin_ua"
.endc
.end
