# Final timing, power and area at one corner
foreach name {REPORT_ODB REPORT_SPEF REPORT_LIB REPORT_SDC REPORT_DIR} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
foreach name {REPORT_ODB REPORT_SPEF REPORT_LIB REPORT_SDC} {
  if {![file readable $::env($name)]} { error "$name: cannot read $::env($name)" }
}

read_db $::env(REPORT_ODB)
read_liberty $::env(REPORT_LIB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(REPORT_SPEF)
puts "library [file tail $::env(REPORT_LIB)]"

# Derates as read
set constraints [file join $::env(REPORT_DIR) [file rootname [file tail $::env(REPORT_LIB)]].sdc]
write_sdc $constraints
set file [open $constraints]
foreach line [split [read $file] "\n"] {
  if {[string match "set_timing_derate*" $line]} { puts $line }
}
close $file

check_setup -verbose -unconstrained_endpoints

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Electrical limits
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# Power
# OpenSTA's default activity: the clock toggles every cycle and every other input at 0.1 of the
# clock rate, propagated through the logic. The sequencer idles far below that, so the figure is
# an upper estimate.
report_power -digits 6

# Area and cells, fill left out
set block [ord::get_db_block]
set micron [[$block getTech] getDbUnitsPerMicron]
set core [$block getCoreArea]
puts [format "core_um %.2f %.2f" [expr {double([$core dx]) / $micron}] [expr {double([$core dy]) / $micron}]]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] ne "CORE_SPACER"} { incr cells }
}
puts "cell_count $cells"

# Power in OFF
# In OFF only the clock runs, so every input is held (rst_n high, the rest low). OpenSTA carries
# that through the logic and the registers, and the count below must show that nothing but the
# clock toggles.
puts "power in OFF"
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
report_power -digits 6
set active 0
foreach pin [get_pins -hierarchical *] {
  set activity [get_property $pin activity]
  if {[lindex $activity 2] ne "clock" && [lindex $activity 0] > 0} { incr active }
}
puts "off_active_pins $active"
