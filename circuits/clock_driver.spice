* Clock and control drivers

* Two-stage buffer
* A 100 ps input edge couples through the first stage onto mid before that
* stage can answer, so mid rings past the rails by about 100 mV at a fan-out of
* one and 44 mV at eight (ss, 1.89 V, -40 C). Every buffer's output stage
* therefore carries at least six times the first stage's gate area, and where
* the output edge must not speed up, a longer channel supplies the area.
.subckt clock_buffer in out dvdd vss wn=0.84 wp=1.68 l=0.15
xp1 mid in dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 out mid dvdd dvdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clock_buffer

* Inverter for the complementary phases.
.subckt clock_inverter in out dvdd vss wn=0.84 wp=1.68
xp out in dvdd dvdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clock_inverter

* Comparator clock pair
* Each comparator's clock is its input gated low by the other's, so that the
* rising clock of one and the falling clock of the other leave together for
* controller skews up to about 100 ps. The calibrating
* firing's kick on the shorted plates is smallest with the falling clock
* about 20 ps behind the rising one. The NAND's weak pull-up and its stack
* set 19 to 38 ps at the routed delays of every corner. The output stage is
* the plain buffer's, so the 100 ps edges into the tails stay.
.subckt clock_pair clk_a_i clk_b_i clk_a clk_b dvdd vss
xnap clk_a_n clk_a_i dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnan clk_a_n clk_a_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbp clk_b_n clk_b_i dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnbn clk_b_n clk_b_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gates
xgap1 gate_a clk_a_i dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgap2 gate_a clk_b_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgan1 gate_a clk_a_i stack_a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xgan2 stack_a clk_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xgbp1 gate_b clk_b_i dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgbp2 gate_b clk_a_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgbn1 gate_b clk_b_i stack_b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xgbn2 stack_b clk_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* stack loads
* Both stack devices turn off together at a handover, and their gates' 100 ps
* falling edges kicked the floating node between them 0.3 V below vss at
* ff_cold (2.19 V across the upper device). About 35 fF of p-channel gate,
* inverted at every level the node takes, holds the kick to 0.04 V.
xcsa dvdd stack_a dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsb dvdd stack_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs
xoap clk_a gate_a dvdd dvdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoan clk_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xobp clk_b gate_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xobn clk_b gate_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends clock_pair

.subckt clock_driver sample_i short_i clk_a_i clk_b_i pump_a_i pump_b_i coarse_a_i coarse_b_i
+ sample sample_n short short_n clk_a clk_b pump_a pump_b coarse_a coarse_b dvdd vss

* sampling phases, both switches' clock inputs and about 100 um of wire each
xsample sample_i sample dvdd vss clock_buffer wn=3.36 wp=6.72
xsample_n sample sample_n dvdd vss clock_inverter wn=1.68 wp=3.36
cw_sample sample vss 20f
cw_sample_n sample_n vss 20f

* calibration short phases
* Width and length both 1.4 times the fan-out-of-four stage, so the edge into
* cal_short keeps its speed and with it the short's charge injection
xshort short_i short dvdd vss clock_buffer wn=2.38 wp=4.75 l=0.21
xshort_n short short_n dvdd vss clock_inverter wn=1.68 wp=3.36
cw_short short vss 10f
cw_short_n short_n vss 10f

* comparator clocks, 100 ps edges into both tails and the reset devices
xclk clk_a_i clk_b_i clk_a clk_b dvdd vss clock_pair
cw_clk_a clk_a vss 15f
cw_clk_b clk_b vss 15f

* pump pulses and step selects, slow and lightly loaded
* Twice the width and length of the fan-out-of-two stage that set the pump's
* steps, so the pulse edges keep their speed. The step selects move once after
* reset and only need the area.
xpump_a pump_a_i pump_a dvdd vss clock_buffer wn=1.68 wp=3.36 l=0.3
xpump_b pump_b_i pump_b dvdd vss clock_buffer wn=1.68 wp=3.36 l=0.3
xcoarse_a coarse_a_i coarse_a dvdd vss clock_buffer wn=1.19 wp=2.38 l=0.42
xcoarse_b coarse_b_i coarse_b dvdd vss clock_buffer wn=1.19 wp=2.38 l=0.42
cw_pump_a pump_a vss 10f
cw_pump_b pump_b vss 10f
cw_coarse_a coarse_a vss 10f
cw_coarse_b coarse_b vss 10f
.ends clock_driver
