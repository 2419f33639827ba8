* iq: ground current at no load, regulated
.include ../spice/sarsen_rail_analog.spice
.param vset=1.2 esr=0 ctl_on=1
.include settled.inc

.tran 100n 300u
.control
set noaskquit
run
let isup = -i(vsup) - i(vcsup)
meas tran iq_avg avg isup from=250u to=300u
meas tran vout_end avg v(vout) from=250u to=300u
let iq_ua = iq_avg*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
