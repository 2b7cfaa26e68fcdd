* SPICE netlist in the form Yosys write_spice writes

.SUBCKT tiny_gates a b.1 b.0 y z dvdd vss
X0 a b.1 vss vss dvdd dvdd _0_ sky130_fd_sc_hd__nand2_1
X1 _0_ vss vss dvdd dvdd y sky130_fd_sc_hd__inv_1
X2 b.0 vss vss dvdd dvdd z sky130_fd_sc_hd__inv_1
X3 vss vss dvdd dvdd _4_ _NC0 sky130_fd_sc_hd__conb_1
.ENDS tiny_gates

************************
* end of SPICE netlist *
************************
