# SAR controller constraints

current_design sar_logic

# Bit clock, 65 MHz
set clk_period 15.38
create_clock -name clk -period $clk_period [get_ports clk]
# Allow 50 ps of jitter from the clock source
set_clock_uncertainty 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Apply the 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set edges and loads
# Inputs arrive with the 100 ps edges of the analog benches.
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# Name the port groups
set decisions [get_ports {cmp_a cmp_b}]
set clock_controls [get_ports {clk_a clk_b sample short pump_a pump_b coarse_a coarse_b}]
set dac_controls [get_ports {dp_h[*] dp_l[*] dn_h[*] dn_l[*]}]
set results [get_ports {data[*] valid}]

# Bound the control outputs
# Each group is held to its budget in the architecture, counted from the clock port, after whichever
# edge launches it: 2.0 ns to the clock drivers and 2.4 ns to the DAC drivers. A launch is never checked
# against the other edge, because every control moves once after its own edge and is taken as it settles.
set clock_budget 2.0
set dac_budget 2.4
foreach {ports budget} [list $clock_controls $clock_budget $dac_controls $dac_budget $results $clock_budget] {
  set_output_delay -clock clk -max [expr {$clk_period - $budget}] $ports
  set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $budget}] -add_delay $ports
  set_output_delay -clock clk -min 0 -add_delay $ports
  set_output_delay -clock clk -clock_fall -min 0 -add_delay $ports
}
# Pair each launch edge with its own budget
set outputs [get_ports {clk_a clk_b sample short pump_a pump_b coarse_a coarse_b dp_h[*] dp_l[*] dn_h[*] dn_l[*] data[*] valid}]
set_false_path -rise_from [get_clocks clk] -fall_to [get_clocks clk] -through $outputs
set_false_path -fall_from [get_clocks clk] -rise_to [get_clocks clk] -through $outputs

# Bound the comparator decisions
# A decision reaches cmp_a or cmp_b through the controller's own clk_a or clk_b output, the clock
# driver and the comparator, so the input delay adds all three, counted from the clock port. The
# first term is the budget that the output delays above hold clk_a and clk_b to, so the two checks
# together cover the whole chain at each corner. A generated clock on clk_a and clk_b would carry
# the routed delay itself, but the flow times both corners in one session, where a generated
# clock's latency mixes them, and clk_a and clk_b are data to the pump gates as well.
# The driver's rising edge into comparator A takes 0.18 ns at ss_cold when B's falling input
# releases it, against 0.16 ns on its own input (clock driver schematic with the comparator clock
# pair, tools/clock_delay.py, release_ns, 2026-12-25 00:09 UTC). The drawn core decides a 0.5 LSB
# input in 3.80 ns at ss_cold (cmp_core configuration, bench core_decision, extracted layout, CI run
# of 2026-12-24 15:34 UTC at commit 5f81fe8).
set driver_delay 0.18
set decision_time 3.80
set_input_delay -clock clk -max [expr {$clock_budget + $driver_delay + $decision_time}] $decisions
# A comparator output moves only after a rising edge, as it fires or resets
set_input_delay -clock clk -min 0 $decisions

# Release the reset
# rst_n clears the reset synchronizer at once and is released through its two registers.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
