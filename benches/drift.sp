SCOLA drift: calibration held by leakage alone for 1 ms at the balance of a 35 mV raw offset
.include circuits/cmp_core.spice

.param preset_high=1.40 preset_low=1.00
.csparam held=1m
.param hold_r=1e12 force_r=1e12 clock=0 ain=1
.param force_p_a={preset_high} force_n_a={preset_low} force_p_b={preset_low} force_n_b={preset_high}

* supplies and reference
vdd avdd_src 0 {vdd}
rdd avdd avdd_src 1
vrf vref_src 0 {vref}
rrf vref vref_src 10

* inputs at the common mode, the ac source of the gain on the positive one
vcm cm 0 {vcm}
vip ip cm dc 0 ac {ain}
vin in cm dc 0
rip top_p ip 50
rin top_n in 50

* reset released, pumps idle, clocks low while the nodes drift
vrs rst_n_src 0 {vdd}
rrs rst_n rst_n_src 50
vlow low_src 0 0
rpa pump_a low_src 50
rpb pump_b low_src 50
rka coarse_a low_src 50
rkb coarse_b low_src 50
vclk clk_src 0 {clock*vdd}
rca clk_a clk_src 50
rcb clk_b clk_src 50

xcore top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vref avdd 0 cmp_core

* integration nodes held at 0.75 vdd with the clocks high for the gain, open while the nodes drift
vfix fix 0 {0.75*vdd}
vsp_a fix fix_p_a 0
vsn_a fix fix_n_a 0
rfp_a fix_p_a xcore.xcmp_a_fn {hold_r}
rfn_a fix_n_a xcore.xcmp_a_fp {hold_r}
vsp_b fix fix_p_b 0
vsn_b fix fix_n_b 0
rfp_b fix_p_b xcore.xcmp_b_fn {hold_r}
rfn_b fix_n_b xcore.xcmp_b_fp {hold_r}

* calibration nodes forced to a drift's start or end for the gain, open while they drift
vfpa force_p_a 0 {force_p_a}
vfna force_n_a 0 {force_n_a}
vfpb force_p_b 0 {force_p_b}
vfnb force_n_b 0 {force_n_b}
rfpa force_p_a xcore.calp_a {force_r}
rfna force_n_a xcore.caln_a {force_r}
rfpb force_p_b xcore.calp_b {force_r}
rfnb force_n_b xcore.caln_b {force_r}

* A's calibration difference preset positive and B's negative
.ic v(xcore.calp_a)=1.40 v(xcore.caln_a)=1.00 v(xcore.calp_b)=1.00 v(xcore.caln_b)=1.40

.options method=trap klu reltol=1e-4
.save v(xcore.calp_a) v(xcore.caln_a) v(xcore.calp_b) v(xcore.caln_b) v(top_p) v(top_n)
+ i(vsp_a) i(vsn_a) i(vsp_b) i(vsn_b)

.control
set num_threads=1

* Let the nodes drift
tran 1u $&held 0 10u
meas tran start_p_a find v(xcore.calp_a) at=10n
meas tran start_n_a find v(xcore.caln_a) at=10n
meas tran start_p_b find v(xcore.calp_b) at=10n
meas tran start_n_b find v(xcore.caln_b) at=10n
meas tran end_p_a find v(xcore.calp_a) at=$&held
meas tran end_n_a find v(xcore.caln_a) at=$&held
meas tran end_p_b find v(xcore.calp_b) at=$&held
meas tran end_n_b find v(xcore.caln_b) at=$&held
let cal_drift_a = 1000 * ((end_p_a - end_n_a) - (start_p_a - start_n_a))
let cal_drift_b = 1000 * ((end_p_b - end_n_b) - (start_p_b - start_n_b))
let common_drift = 250 * (end_p_a + end_n_a + end_p_b + end_n_b - start_p_a - start_n_a - start_p_b - start_n_b)
echo cal_drift_a_mv = $&cal_drift_a
echo cal_drift_b_mv = $&cal_drift_b
echo common_drift_mv = $&common_drift
set start_p_a = $&start_p_a
set start_n_a = $&start_n_a
set start_p_b = $&start_p_b
set start_n_b = $&start_n_b
set end_p_a = $&end_p_a
set end_n_a = $&end_n_a
set end_p_b = $&end_p_b
set end_n_b = $&end_n_b

* Read the first stage's current difference at the start of the drift
* The comparators fire with fn and fp held, as in the model's gain deck, so that
* the drift is referred to the input at the calibration nodes' own levels.
alterparam clock=1
alterparam hold_r=1m
alterparam force_r=1m
alterparam force_p_a=$start_p_a
alterparam force_n_a=$start_n_a
alterparam force_p_b=$start_p_b
alterparam force_n_b=$start_n_b
reset
op
let before_a = i(vsp_a) - i(vsn_a)
let before_b = i(vsp_b) - i(vsn_b)
ac lin 1 1e3 1e3
let gm_a = real((i(vsp_a) - i(vsn_a)) / (v(top_p) - v(top_n)))
let gm_b = real((i(vsp_b) - i(vsn_b)) / (v(top_p) - v(top_n)))

* and at its end
alterparam force_p_a=$end_p_a
alterparam force_n_a=$end_n_a
alterparam force_p_b=$end_p_b
alterparam force_n_b=$end_n_b
reset
op
let drift_a = 1000 * (i(vsp_a) - i(vsn_a) - op1.before_a) / ac1.gm_a
let drift_b = 1000 * (i(vsp_b) - i(vsn_b) - op1.before_b) / ac1.gm_b
let worst = (abs(drift_a) + abs(drift_b) + abs(abs(drift_a) - abs(drift_b))) / 2
echo drift_a_mv = $&drift_a
echo drift_b_mv = $&drift_b
echo overrange_drift_mv = $&worst
.endc
.end
