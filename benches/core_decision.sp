SCOLA core_decision: decision time of each comparator of cmp_core for a 0.5 LSB input
.include circuits/cmp_core.spice

* half an LSB of 2.4 V full scale over 1024 codes
.param vin_diff={2.4/1024/2}

* supplies and reference
vdd avdd_src 0 {vdd}
rdd avdd avdd_src 1
vhalf half 0 {vdd/2}
vrf vref_src 0 {vref}
rrf vref vref_src 10

* inputs through 50 ohm at vcm
vcm cm 0 {vcm}
vip ip cm {vin_diff/2}
vin in cm {-vin_diff/2}
rip top_p ip 50
rin top_n in 50

* calibration nodes held at vref by the core's reset, pumps idle
vrs rst_n_src 0 0
rrs rst_n rst_n_src 50
vpump pump_src 0 0
rpa pump_a pump_src 50
rpb pump_b pump_src 50
vk coarse_src 0 0
rka coarse_a coarse_src 50
rkb coarse_b coarse_src 50

* one firing of A, then one of B a bit clock later
vca clk_a_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 7.6n 40n)
vcb clk_b_src 0 pulse(0 {vdd} 17.38n 0.1n 0.1n 7.6n 40n)
rca clk_a clk_a_src 50
rcb clk_b clk_b_src 50

xcore top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vref avdd 0 cmp_core

* capture inverters of the controller on both outputs
xla1p la cmp_a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xla1n la cmp_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb1p lb cmp_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb1n lb cmp_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.options reltol=1e-4
.save v(half) v(clk_a) v(clk_b) v(cmp_a) v(cmp_b)

.control
set num_threads=1
tran 5p 30n

* Measure each comparator from its clock to its output at half swing
let clk_a_d = v(clk_a) - v(half)
let clk_b_d = v(clk_b) - v(half)
let cmp_a_d = v(cmp_a) - v(half)
let cmp_b_d = v(cmp_b) - v(half)
let t_clk_a = -1
let t_clk_b = -1
let t_cmp_a = -1
let t_cmp_b = -1
meas tran t_clk_a when clk_a_d=0 rise=1
meas tran t_cmp_a when cmp_a_d=0 rise=1 from=2n to=15n
meas tran t_clk_b when clk_b_d=0 rise=1
meas tran t_cmp_b when cmp_b_d=0 rise=1 from=17n to=30n

* Report only decisions whose four events were all found
if (t_clk_a > 0) & (t_cmp_a > t_clk_a) & (t_clk_b > 0) & (t_cmp_b > t_clk_b)
  let decision_a_ns = (t_cmp_a - t_clk_a) * 1e9
  let decision_b_ns = (t_cmp_b - t_clk_b) * 1e9
  echo "decision_ns = $&decision_a_ns"
  echo "decision_ns = $&decision_b_ns"
else
  echo "core_decision: a clock or output edge was not found"
  quit 1
end
.endc
.end
