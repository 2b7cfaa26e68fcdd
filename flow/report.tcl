# Routed controller timing

set results build/flow/results/sky130hd/sar_logic/base
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set liberty [dict create \
  tt $kit_lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
  slow $kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
  cold $kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib \
  fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  fast_hot $kit_lib/sky130_fd_sc_hd__ff_100C_1v65.lib]

# Load the routed design at every corner
define_corners {*}[dict keys $liberty]
dict for {corner path} $liberty {
  read_liberty -corner $corner $path
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source flow/sar_logic.sdc
set_propagated_clock [all_clocks]

# Check the constraints
puts "flow: check_setup"
check_setup -verbose

# Report the area
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDefUnits]
proc box_um2 {box dbu} {
  expr {double([$box dx]) * [$box dy] / $dbu / $dbu}
}
puts [format "area die_um2 = %.1f" [box_um2 $die $dbu]]
puts [format "area core_um2 = %.1f" [box_um2 $core $dbu]]
puts [format "area die_um = %.2f x %.2f" [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]]
report_design_area

# Report the worst slack of each corner, with the derate
foreach corner {slow cold fast tt fast_hot} {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -endpoint_path_count 1]
    if {[llength $ends] == 0} {
      puts "flow: no $check path at $corner"
      exit 1
    }
    set worst [lindex [lsort -real [lmap end $ends {get_property $end slack}]] 0]
    puts [format "slack %s %s = %.4f" $check $corner $worst]
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 3
  }
}

# Report clock-to-output delays without the derate
# The cosimulation wants the expected delay of each corner, so the sign-off derate is left out here.
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set half [expr {$clk_period / 2.0}]
foreach corner {tt slow cold fast fast_hot} {
  foreach port $outputs {
    set name [get_name $port]
    foreach {edge from offset} [list rise -rise_from 0.0 fall -fall_from $half] {
      foreach transition {rise fall} {
        set ends [find_timing_paths $from [get_clocks clk] -${transition}_to $port \
          -path_delay max -corner $corner -group_path_count 1]
        if {[llength $ends] == 0} {
          continue
        }
        set points [get_property [lindex $ends 0] points]
        set arrival [get_property [lindex $points end] arrival]
        puts [format "delay %s %s %s %s = %.4f" $corner $edge $name $transition [expr {$arrival - $offset}]]
      }
    }
  }
}
