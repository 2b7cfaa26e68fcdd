SCOLA hold: background offset calibration from the zero state, 400 ns hold and residual offset
.include circuits/cmp_core.spice

.param vos_inject=0
.param tbit=15.38n
.param res_span=0.004 gain_input=0.013 gain_low=0 gain_high=0.011
.param search_first=0.012 search_ratio=0.7

* phase lengths in bit cycles
* The 200 updates are 80 coarse and 120 fine, one every second cycle for each
* comparator, and the forced phase holds 10 updates of each. Their shift reaches
* about 9.6 mV at ff_cold, so the forced input and the gain ramp reach past it.
.param n_reset=8 n_raw=40 n_coarse=160 n_fine=240 n_hold=26 n_residual=48 n_forced=20 n_gain=40
.param t_raw={n_reset} t_coarse={t_raw+n_raw} t_fine={t_coarse+n_coarse} t_hold={t_fine+n_fine}
.param t_residual={t_hold+n_hold} t_forced={t_residual+n_residual} t_gain={t_forced+n_forced}
.param t_end={t_gain+n_gain}
.csparam tstop={(t_end+0.5)*tbit}

* supplies and reference
vdd avdd_src 0 {vdd}
rdd avdd avdd_src 1
vrf vref_src 0 {vref}
rrf vref vref_src 10

* input: common mode, injected offset, raw search, then the ramps
* Every step of the input falls a quarter cycle before a clock edge, after both
* comparators have been captured, so that each firing sees a settled input.
vcm cm 0 {vcm}
vip1 ip1 cm {vos_inject/2}
vin1 in1 cm {-vos_inject/2}
vip2 ip2 ips pwl(0 0 {(t_residual-0.25)*tbit} 0 {(t_residual-0.25)*tbit+0.1n} {-res_span/4}
+ {(t_forced-0.25)*tbit} {res_span/4} {(t_forced-0.25)*tbit+0.1n} {gain_input/2}
+ {(t_gain-0.25)*tbit} {gain_input/2} {(t_gain-0.25)*tbit+0.1n} {gain_low/2}
+ {(t_end-0.25)*tbit} {gain_high/2})
vin2 in2 ins pwl(0 0 {(t_residual-0.25)*tbit} 0 {(t_residual-0.25)*tbit+0.1n} {res_span/4}
+ {(t_forced-0.25)*tbit} {-res_span/4} {(t_forced-0.25)*tbit+0.1n} {-gain_input/2}
+ {(t_gain-0.25)*tbit} {-gain_input/2} {(t_gain-0.25)*tbit+0.1n} {-gain_low/2}
+ {(t_end-0.25)*tbit} {-gain_high/2})
bip ips ip1 v=0.5*v(search)
bin ins in1 v=-0.5*v(search)

rip top_p ip2 50
rin top_n in2 50

* raw search, one successive approximation for each comparator
* A high decision moves that comparator's own search value down by the step and a low
* one moves it up. Each step is search_ratio times the last, so an early wrong decision
* can still be corrected. The 20 firings reach +-39.95 mV and end on a 0.02 mV step.
* Each update is made late in its firing cycle, while the decision is still latched
* and the input already carries the other comparator's value.
vua update_a 0 pulse(0 1 {(t_raw+0.8)*tbit} 0.1n 0.1n {0.15*tbit-0.1n} {2*tbit} {n_raw/2-1})
vub update_b 0 pulse(0 1 {(t_raw+1.8)*tbit} 0.1n 0.1n {0.15*tbit-0.1n} {2*tbit} {n_raw/2-1})
bsa 0 search_a i={1e-12/(0.15*tbit)}*v(update_a)*(v(cmp_a) > {vdd/2} ? -1 : 1)
+ *{search_first}*pow({search_ratio}, floor((time-{t_raw*tbit})/({2*tbit})))
bsb 0 search_b i={1e-12/(0.15*tbit)}*v(update_b)*(v(cmp_b) > {vdd/2} ? -1 : 1)
+ *{search_first}*pow({search_ratio}, floor((time-{t_raw*tbit})/({2*tbit})))
csa search_a 0 1p
csb search_b 0 1p
rsa search_a 0 1e12
rsb search_b 0 1e12

* select A's search value from a quarter cycle before each of its firings and
* B's before each of B's, until the raw phase ends
vsel select_a 0 pulse(1 0 {0.75*tbit} 0.1n 0.1n {tbit-0.1n} {2*tbit} {t_coarse/2})
vrw raw_window 0 pwl(0 1 {(t_coarse-0.25)*tbit} 1 {(t_coarse-0.25)*tbit+0.1n} 0)
bsearch search 0 v=v(raw_window)*(v(select_a)*v(search_a)+(1-v(select_a))*v(search_b))

* comparator clocks, A on even cycles and B on odd ones
vca clk_a_src 0 pulse(0 {vdd} 0 0.1n 0.1n {tbit-0.1n} {2*tbit})
vcb clk_b_src 0 pulse(0 {vdd} {tbit} 0.1n 0.1n {tbit-0.1n} {2*tbit})
rca clk_a clk_a_src 50
rcb clk_b clk_b_src 50

* pump pulses, 200 updates each, then the forced coarse updates for the gain check
* Each pulse ends 0.1 cycle before the other comparator's clock rises. In the converter no
* comparator fires as a pump pulse falls, and here a falling pump edge on every firing of the
* other comparator moved its balance by 0.6 mV.
vpa1 pa_mid 0 pulse(0 {vdd} {(t_coarse+0.5)*tbit} 0.1n 0.1n {0.4*tbit-0.1n} {2*tbit} {(n_coarse+n_fine)/2})
vpa2 pump_a_src pa_mid pulse(0 {vdd} {(t_forced+0.5)*tbit} 0.1n 0.1n {0.4*tbit-0.1n} {2*tbit} {n_forced/2})
vpb1 pb_mid 0 pulse(0 {vdd} {(t_coarse+1.5)*tbit} 0.1n 0.1n {0.4*tbit-0.1n} {2*tbit} {(n_coarse+n_fine)/2})
vpb2 pump_b_src pb_mid pulse(0 {vdd} {(t_forced+1.5)*tbit} 0.1n 0.1n {0.4*tbit-0.1n} {2*tbit} {n_forced/2})
rpa pump_a pump_a_src 50
rpb pump_b pump_b_src 50

* coarse step for the first 80 updates of each comparator and for the gain check
vka coarse_a_src 0 pwl(0 {vdd} {(t_fine-0.75)*tbit} {vdd} {(t_fine-0.75)*tbit+0.1n} 0
+ {(t_forced-0.75)*tbit} 0 {(t_forced-0.75)*tbit+0.1n} {vdd})
vkb coarse_b_src 0 pwl(0 {vdd} {(t_fine+0.25)*tbit} {vdd} {(t_fine+0.25)*tbit+0.1n} 0
+ {(t_forced-0.75)*tbit} 0 {(t_forced-0.75)*tbit+0.1n} {vdd})
rka coarse_a coarse_a_src 50
rkb coarse_b coarse_b_src 50

* reset for eight cycles, released on a clock edge
vrs rst_n_src 0 pwl(0 0 {t_raw*tbit} 0 {t_raw*tbit+0.1n} {vdd})
rrs rst_n rst_n_src 50

* phase marker
* 0 reset, 1 raw search, 2 coarse updates, 3 fine updates, 4 hold,
* 5 residual ramp, 6 forced coarse updates, 7 gain ramp
vph phase 0 pwl(0 0 {t_raw*tbit} 0 {t_raw*tbit+1p} 1 {t_coarse*tbit} 1 {t_coarse*tbit+1p} 2
+ {t_fine*tbit} 2 {t_fine*tbit+1p} 3 {t_hold*tbit} 3 {t_hold*tbit+1p} 4
+ {t_residual*tbit} 4 {t_residual*tbit+1p} 5 {t_forced*tbit} 5 {t_forced*tbit+1p} 6
+ {t_gain*tbit} 6 {t_gain*tbit+1p} 7)
rph phase 0 1meg

xcore top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vref avdd 0 cmp_core

* capture flip-flop inputs
xla1p la cmp_a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xla1n la cmp_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb1p lb cmp_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlb1n lb cmp_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* calibration nodes start at ground
.ic v(xcore.calp_a)=0 v(xcore.caln_a)=0 v(xcore.calp_b)=0 v(xcore.caln_b)=0

* A sub-millivolt decision needs tighter tolerances than the default: at
* reltol=1e-3 the ss_cold residual read 1.3 mV where 1e-4 reads 0.03 mV.
* Trapezoidal steps and the KLU solver read the same offsets as gear to
* 0.0001 mV at tt and ss_cold in about two thirds of the time.
* The steps are left to the truncation error up to 5 ns, and the file holds
* the solver's own points, because interp with a step ceiling writes garbage.
* A truncation tolerance of 20 in place of 7 moved the raw offsets by 0.1 mV
* or less in ten comparators at tt, ss_hot, ss_cold and ff_hot, well inside
* the comparator's 0.3 mV of noise, in about 27 % less time.
.options method=trap klu reltol=1e-4 trtol=20
.save v(phase) v(ip1) v(ip2) v(in1) v(in2) v(clk_a) v(clk_b) v(cmp_a) v(cmp_b)
+ v(xcore.calp_a) v(xcore.caln_a) v(xcore.calp_b) v(xcore.caln_b)

.control
set num_threads=1
tran 0.25n $&tstop 0 5n
wrdata hold.txt v(phase) v(ip2)-v(ip1)-v(in2)+v(in1) v(clk_a) v(clk_b) v(cmp_a) v(cmp_b)
+ v(xcore.calp_a)-v(xcore.caln_a) v(xcore.calp_b)-v(xcore.caln_b)
.endc
.end
