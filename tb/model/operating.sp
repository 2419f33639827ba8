* operating: closed-loop operating points against load, and the soft-mode cap and flag
.include @HEADER@
.include @CELLS@
.param vset=1.2
.include @ROOT@/tb/model/core_open.inc

* loop closed at vout, one load source and a heavy resistor for the cap
Vclose vout vsense 0
Iload vout 0 dc 10u
Rheavy vout 0 1e9

.option itl1=1000
.control
set noaskquit

* Each row: load, pass current, amplifier output, fb - vref, vout, gate, vin current.
echo "table begin"
foreach il 10e-6 32e-6 100e-6 320e-6 1e-3 2e-3 3.2e-3 5e-3 7.5e-3 9e-3 10e-3 11e-3 12.5e-3 15e-3
  alter iload dc = $il
  op
  let ipass = i(vpass)
  let amp = v(out)
  let dfb = v(fb) - v(vref)
  let vo = v(vout)
  let vg = v(gate)
  let isup = -i(vsup)
  echo "row $il $&ipass $&amp $&dfb $&vo $&vg $&isup"
end
echo "table end"

* soft-mode cap: the output pulled to about 0.3 V by 10 ohm, the amplifier driven to its top
let halfv = 0.5*v(vsup)
set half = "$&halfv"
let vddv = v(vsup)
alter iload dc = 0
alter vsoft dc = $&vddv
alter rheavy = 10
op
let icapv = i(vpass)
set icap = "$&icapv"
let ampmax = v(out)
let flag = v(ilim_h)
echo "soft_cap = $&icapv"
echo "amp_out_max = $&ampmax"
echo "flag_at_cap = $&flag"

* flag threshold: the least load in soft mode at which ilim_h is high, in 0.5 mA steps
alter rheavy = 1e9
set threshold = 0
set load = 2e-3
repeat 60
  alter iload dc = $load
  op
  if v(ilim_h) > $half
    let found = i(vpass)
    set threshold = "$&found"
    break
  end
  let next = $load + 0.5e-3
  set load = "$&next"
  let beyond = $load - 0.98*$icap
  if beyond > 0
    break
  end
end
echo "flag_threshold = $threshold"
.endc
.end
