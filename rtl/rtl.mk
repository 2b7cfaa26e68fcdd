# SAR controller builds

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/sar_logic.sv
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VERILATOR ?= verilator
YOSYS ?= yosys
NGSPICE ?= ngspice
IVERILOG ?= iverilog
VVP ?= vvp

COSIM_SO := $(RTL_BUILD)/sar_logic_cosim.so
COSIM_DIR := $(RTL_BUILD)/cosim
GATES := $(RTL_BUILD)/sar_logic_gates.spice
CELLS := $(RTL_BUILD)/sar_logic_cells.spice
SYNTH := $(RTL_BUILD)/sar_logic_synth.v
TEST_DIR := $(RTL_BUILD)/logic_test
RESET_DIR := $(RTL_BUILD)/logic_reset
VECTORS := $(RTL_BUILD)/model_vectors.hex

GATE_PORTS := clk rst_n cmp_a cmp_b sample short clk_a clk_b pump_a pump_b coarse_a coarse_b \
	$(foreach side,dp_h dp_l dn_h dn_l,$(foreach bit,8 7 6 5 4 3 2 1 0,$(side)$(bit))) \
	$(foreach bit,9 8 7 6 5 4 3 2 1 0,data$(bit)) valid dvdd vss

.PHONY: cosim synth logic-test logic-reset

cosim: $(COSIM_SO)

synth: $(GATES) $(CELLS)

# Build the d_cosim library
# vlnggen names its output after a .v source, so it writes ".so" for SystemVerilog and the file is
# renamed. The port check stops a build whose vectors d_cosim would read in another order.
$(COSIM_SO): rtl/sar_logic_cosim.sv $(RTL_SOURCES) rtl/rtl.mk
	@echo "cosim: building $@ with ngspice vlnggen"
	rm -rf $(COSIM_DIR) $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- -Wall --top-module sar_logic_cosim \
		$(abspath rtl/sar_logic_cosim.sv) $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1 \
		|| { tail -n 30 vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/.so || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen built no library"; exit 1; }
	@grep -h VL_DATA $(COSIM_DIR)/_obj_dir/inputs.h $(COSIM_DIR)/_obj_dir/outputs.h | tr -d ' ' > $(COSIM_DIR)/ports.txt
	@printf 'VL_DATA(8,in,3,0)\nVL_DATA(,out_high,23,0)\nVL_DATA(,out_low,30,0)\n' | cmp -s - $(COSIM_DIR)/ports.txt \
		|| { cat $(COSIM_DIR)/ports.txt; echo "cosim: unexpected port order"; exit 1; }
	mv $(COSIM_DIR)/.so $@
	@echo "cosim: wrote $@"

# Map to kit cells and write the transistor-level subcircuit
$(SYNTH) $(GATES) &: $(RTL_SOURCES) tools/synth_sar.tcl
	@echo "synth: mapping $(RTL_SOURCES) to sky130_fd_sc_hd"
	@test -f $(KIT_CELLS) || { echo "synth: $(KIT_CELLS) is missing"; exit 1; }
	mkdir -p $(RTL_BUILD)
	rm -f $(SYNTH) $(GATES)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -c tools/synth_sar.tcl
	@grep -A3 'Chip area' $(RTL_BUILD)/sar_logic_stat.txt
	@echo "$(GATE_PORTS)" > $(RTL_BUILD)/gate_ports.txt
	@grep '^\.SUBCKT sar_logic_gates ' $(GATES) | cut -d' ' -f3- | tr -d . | cmp -s - $(RTL_BUILD)/gate_ports.txt \
		|| { echo "synth: the ports of $(GATES) are not in the order that the decks use"; rm -f $(GATES); exit 1; }
	@echo "synth: wrote $(GATES)"

# Copy the used kit cells with junction areas
$(CELLS): $(GATES) tools/cell_junctions.py
	$(PYTHON) tools/cell_junctions.py $(GATES) --library $(KIT_CELLS) --cells $(CELLS) || { rm -f $(CELLS); exit 1; }

# Conversions of the numpy model for the sequence test
$(VECTORS): scola/model.py scola/model_vectors.py
	$(PYTHON) -m scola.model_vectors $@ || { rm -f $@; exit 1; }

# Sequence and code test in Verilator
# Build and run are one recipe so that a failed run is never left behind as an up-to-date target.
logic-test: $(RTL_SOURCES) tests/rtl/sar_logic_tb.sv tests/rtl/sar_logic_main.cpp $(VECTORS)
	@echo "logic-test: building the testbench with Verilator"
	rm -rf $(TEST_DIR)
	mkdir -p $(TEST_DIR)
	$(VERILATOR) --cc --exe --build --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-BLKSEQ \
		-Wno-PROCASSINIT --top-module sar_logic_tb --Mdir $(TEST_DIR) -o sar_logic_test \
		$(abspath tests/rtl/sar_logic_main.cpp) tests/rtl/sar_logic_tb.sv $(RTL_SOURCES) \
		> $(TEST_DIR)/build.log 2>&1 || { tail -n 30 $(TEST_DIR)/build.log; exit 1; }
	@echo "logic-test: running"
	$(TEST_DIR)/sar_logic_test +vectors=$(VECTORS)

# Reset test in Icarus Verilog
logic-reset: $(RTL_SOURCES) tests/rtl/sar_logic_reset_tb.sv
	@echo "logic-reset: building with Icarus Verilog"
	rm -rf $(RESET_DIR)
	mkdir -p $(RESET_DIR)
	$(IVERILOG) -g2012 -s sar_logic_reset_tb -o $(RESET_DIR)/sar_logic_reset.vvp \
		tests/rtl/sar_logic_reset_tb.sv $(RTL_SOURCES)
	$(VVP) -n $(RESET_DIR)/sar_logic_reset.vvp
