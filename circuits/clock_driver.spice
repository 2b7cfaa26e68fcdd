* Clock and control drivers

* Two-stage buffer with a fan-out of about four a stage.
.subckt clock_buffer in out dvdd vss wn=0.84 wp=1.68
xp1 mid in dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 out mid dvdd dvdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clock_buffer

* Inverter for the complementary phases.
.subckt clock_inverter in out dvdd vss wn=0.84 wp=1.68
xp out in dvdd dvdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clock_inverter

.subckt clock_driver sample_i short_i clk_a_i clk_b_i pump_a_i pump_b_i coarse_a_i coarse_b_i
+ sample sample_n short short_n clk_a clk_b pump_a pump_b coarse_a coarse_b dvdd vss

* sampling phases, both switches' clock inputs and about 100 um of wire each
* The output stage of xsample is twice that of xshort, so its first stage drives a
* fan-out of eight. At four, a 100 ps rising edge on sample_i coupled the first
* stage's output 66 mV above dvdd at ss, 1.89 V and -40 C, which stressed both
* stages past 1.95 V. At eight the lift is 44 mV.
xsample sample_i sample dvdd vss clock_buffer wn=3.36 wp=6.72
xsample_n sample sample_n dvdd vss clock_inverter wn=1.68 wp=3.36
cw_sample sample vss 20f
cw_sample_n sample_n vss 20f

* calibration short phases
xshort short_i short dvdd vss clock_buffer wn=1.68 wp=3.36
xshort_n short short_n dvdd vss clock_inverter wn=1.68 wp=3.36
cw_short short vss 10f
cw_short_n short_n vss 10f

* comparator clocks, 100 ps edges into both tails and the reset devices
xclk_a clk_a_i clk_a dvdd vss clock_buffer wn=2.5 wp=5
xclk_b clk_b_i clk_b dvdd vss clock_buffer wn=2.5 wp=5
cw_clk_a clk_a vss 15f
cw_clk_b clk_b vss 15f

* pump pulses and step selects, slow and lightly loaded
xpump_a pump_a_i pump_a dvdd vss clock_buffer
xpump_b pump_b_i pump_b dvdd vss clock_buffer
xcoarse_a coarse_a_i coarse_a dvdd vss clock_buffer wn=0.42 wp=0.84
xcoarse_b coarse_b_i coarse_b dvdd vss clock_buffer wn=0.42 wp=0.84
cw_pump_a pump_a vss 10f
cw_pump_b pump_b vss 10f
cw_coarse_a coarse_a vss 10f
cw_coarse_b coarse_b vss 10f
.ends clock_driver
