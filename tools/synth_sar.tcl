# SAR controller synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set out_dir build/rtl

# Keep to plain cells whose SPICE has only the four standard supply pins
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *macro* -dont_use *clkdlybuf* -dont_use *dlygate*}

# Read and elaborate
read_slang rtl/sar_logic.sv
read_liberty -lib $liberty
synth -top sar_logic -flatten

# Map to kit cells
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Tie constants and buffer aliased ports
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Report and write
tee -o $out_dir/sar_logic_stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $out_dir/sar_logic_synth.v

# Give each kit cell the pin order of its SPICE subcircuit
# write_spice connects pins in the order of the cell's module, and Liberty's order is not SPICE's.
set handle [open $kit_spice]
set text [regsub -all {\n\+} [read $handle] " "]
close $handle
set stubs {}
foreach line [split $text "\n"] {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    set pins [regexp -all -inline {\S+} $pins]
    append stubs "(* blackbox *)\nmodule $cell ([join $pins {, }]);\n  inout [join $pins {, }];\nendmodule\n"
  }
}
set handle [open $out_dir/sar_logic_stubs.v w]
puts -nonewline $handle $stubs
close $handle
read_verilog -overwrite -lib $out_dir/sar_logic_stubs.v

# Tie every cell's supply pins to two new ports
yosys rename -enumerate
yosys rename sar_logic sar_logic_gates
yosys cd sar_logic_gates
add -input dvdd 1
add -input vss 1
tee -q -o $out_dir/sar_logic_cell_list.txt select -list t:sky130_fd_sc_hd__*
set handle [open $out_dir/sar_logic_cell_list.txt]
set cells [split [string trim [read $handle]] "\n"]
close $handle
foreach cell $cells {
  set name [lindex [split $cell /] end]
  foreach {pin net} {VPWR dvdd VPB dvdd VGND vss VNB vss} {
    connect -port $name $pin $net
  }
}
yosys cd

# Write the transistor-level subcircuit
# Without the top attribute write_spice wraps the module in a subcircuit.
setattr -mod -unset top sar_logic_gates
write_spice -big_endian $out_dir/sar_logic_gates.spice
