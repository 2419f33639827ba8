* loop: loop gain of the regulator, broken at vout ahead of the string and Cfb
.include ../spice/bias.spice
.include ../spice/ldo_core.spice
.include ../spice/pass_device.spice

.param vset=1.2 esr=0
.include core.inc

* break: DC closed through Lbrk, AC driven into the sense side
Lbrk vout vsense 1e6
Cinj vinj vsense 1
Vinj vinj 0 dc 0 ac 1

* off-chip capacitor and load
Cout vout cesr 1u
Resr cesr cesl {max(esr, 1e-6)}
Lesl cesl 0 1n
Iload vout 0 dc 10u

* At slow_cold, 1.0 V and 32 uA the operating point ran out of the default 100 iterations in
* every gmin step, and ngspice's transient fall-back through Lbrk is false.
.option itl1=1000
.nodeset v(xc.out)=0.7 v(xc.mir)=0.8 v(gate)={vdd-0.75}

.control
set noaskquit
foreach il 10u 32u 100u 320u 1m 3.2m 10m
  alter iload dc = $il
  ac dec 40 10 100meg
  let tl = -v(vout)/v(vsense)
  let tre = real(tl)
  let tim = imag(tl)
  set datafile = "loop_{$il}.dat"
  wrdata $datafile tre tim
  destroy all
end
.endc
.end
