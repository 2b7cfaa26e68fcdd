# SAR controller synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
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
