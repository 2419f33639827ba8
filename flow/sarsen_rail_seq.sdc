# Sequencer constraints, 1 MHz on the core rail
current_design sarsen_rail_seq

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% on every cell and net delay, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# Inputs come from a buffer on vcore and each output drives one buffer ahead of its shifter.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Input budgets
# en, vsel and the status lines are synchronised in two flip-flops (the status lines come from the
# vin domain through level-down stages), and rst_n is released while en is low, where a register
# that leaves reset a cycle late is harmless (the state stays OFF and the counters restart on the
# way out of it). None has a launch edge, so each may move right at the clock (-min 0, which puts
# the whole tree latency on hold and removal), and 80% of the period goes to the source.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk -max [expr {0.8 * $clk_period}] $inputs
set_input_delay -clock clk -min 0 $inputs

# Output budgets
# pgood is sampled by logic on the same clock, which must see it 20% of the period ahead of the
# edge. The controls go to the level shifters, which are not clocked, and get the same budget.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
