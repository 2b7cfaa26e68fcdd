# Repair after the clock tree

# Collapse the clock tree onto its root buffer
# The tree builder stops splitting at 15 sinks, so every register sat behind two clkbuf_16, 0.7 ns
# at ss_n40C_1v60.
proc collapse_clock_tree {} {
  set block [ord::get_db_block]
  set roots {}
  foreach iterm [[$block findNet clk] getITerms] {
    if {[string match "*clkbuf*" [[[$iterm getInst] getMaster] getName]]} {
      lappend roots [$iterm getInst]
    }
  }
  if {[llength $roots] != 1} {
    error "post_cts: expected one root buffer on clk, found [llength $roots]"
  }
  set root [lindex $roots 0]
  set root_net [[$root findITerm X] getNet]

  # Move each leaf buffer's registers to the root's net and drop its dummy loads
  set leaves 0
  foreach iterm [$root_net getITerms] {
    set leaf [$iterm getInst]
    if {$leaf eq $root || ![string match "*clkbuf*" [[$leaf getMaster] getName]]} {
      continue
    }
    set leaf_net [[$leaf findITerm X] getNet]
    foreach load [$leaf_net getITerms] {
      set load_inst [$load getInst]
      if {$load_inst eq $leaf} {
        continue
      }
      if {[string match "clkload*" [$load_inst getName]]} {
        odb::dbInst_destroy $load_inst
        continue
      }
      $load disconnect
      $load connect $root_net
    }
    $iterm disconnect
    odb::dbInst_destroy $leaf
    odb::dbNet_destroy $leaf_net
    incr leaves
  }
  puts "post_cts: moved the registers of $leaves leaf buffers onto [$root getName]"
  return $root
}

# Split the registers between the root and a twin
# One clkbuf_16 on all clock pins gave 0.4 ns of clock slew at ss_n40C_1v60, which slows every
# register's output. The twin takes the right half of the registers, both driven from the clock port.
proc split_clock_root {root} {
  set block [ord::get_db_block]
  set root_net [[$root findITerm X] getNet]
  set sinks {}
  foreach iterm [$root_net getITerms] {
    if {[$iterm getInst] ne $root} {
      lappend sinks [list [lindex [[$iterm getInst] getLocation] 0] $iterm]
    }
  }
  set sinks [lsort -integer -index 0 $sinks]
  set half [expr {[llength $sinks] / 2}]

  # Add the twin on the clock port
  set twin [odb::dbInst_create $block [$root getMaster] clkbuf_1_clk]
  set twin_net [odb::dbNet_create $block clknet_1_clk]
  $twin_net setSigType CLOCK
  [$twin findITerm A] connect [$block findNet clk]
  [$twin findITerm X] connect $twin_net

  # Move the right half and place each buffer at the middle of its registers
  foreach sink [lrange $sinks $half end] {
    set iterm [lindex $sink 1]
    $iterm disconnect
    $iterm connect $twin_net
  }
  foreach {buffer group} [list $root [lrange $sinks 0 [expr {$half - 1}]] $twin [lrange $sinks $half end]] {
    set sum_x 0
    set sum_y 0
    foreach sink $group {
      lassign [[[lindex $sink 1] getInst] getLocation] x y
      incr sum_x $x
      incr sum_y $y
    }
    $buffer setLocation [expr {$sum_x / [llength $group]}] [expr {$sum_y / [llength $group]}]
    $buffer setPlacementStatus PLACED
  }
  global_connect
  puts "post_cts: [$root getName] drives $half clock pins and [$twin getName] [expr {[llength $sinks] - $half}]"
}
split_clock_root [collapse_clock_tree]
detailed_placement

# Read the SDC again so that the port delays see the built tree
set ::clock_tree_built 1
source $::env(SCOLA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalize the repaired cells
detailed_placement
check_placement -verbose
