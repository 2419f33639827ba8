* loop: a deck whose tap lines go through the shifters
.include ../spice/bias.spice
.include ../spice/ldo_core.spice
.include ../spice/pass_device.spice
.include ../spice/level_shifter.spice
.include ../spice/vcore_monitor.spice
.include ../spice/level_down.spice
.include ../spice/pgood_comparator.spice
.include ../spice/sarsen_rail_analog.spice

.param vset=1.2 esr=0
.include core.inc
Vcore vcore 0 {vcore}

.control
foreach il 10u 32u 100u 320u 1m 3.2m 10m
  ac dec 40 10 100meg
end
.endc
.end
