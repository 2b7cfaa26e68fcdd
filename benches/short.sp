* Calibration short on-resistance and residue

* Feed the supplies and reference
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 1
rvss vss 0 1
vvref vref_src 0 {vref}
rvref vref_src vref 10

* Derive the short phases in the clock driver
* short_i crosses mid-supply at 1 ns, and the residue is read 0.5 T later
.param tbit={200n/13}
vshort_i short_src 0 pulse(0 {vdd} 950p 100p 100p 1u 2u)
rshort_i short_src short_i 50
vlow low_src 0 0
rlow low_src low 50
xclock low short_i low low low low low low sample sample_n short short_n clk_a clk_b pump_a pump_b
+ coarse_a coarse_b dvdd vss clock_driver

* Measure on-resistance at mid-supply
* A second gate, closed throughout, carries about 10 uA between plates held near vcm
xron ron_p ron_n avdd vss avdd vss cal_short
vron_p ron_p_src 0 {vcm+5m}
rron_p ron_p_src ron_p 50
vron_n ron_n_src 0 {vcm-5m}
rron_n ron_n_src ron_n 50

* Short the two arrays
xshort top_p top_n short short_n avdd vss cal_short
xdac_p top_p bh8_p bh7_p bh6_p bh5_p bh4_p bh3_p bh2_p bh1_p bh0_p
+ bl8_p bl7_p bl6_p bl5_p bl4_p bl3_p bl2_p bl1_p bl0_p vref vss cdac
xdac_n top_n bh8_n bh7_n bh6_n bh5_n bh4_n bh3_n bh2_n bh1_n bh0_n
+ bl8_n bl7_n bl6_n bl5_n bl4_n bl3_n bl2_n bl1_n bl0_n vref vss cdac

* Hold the bottom plates at the reset code through their drivers
* A low control puts a half at vref and a high one puts it at vss, so the h
* halves sit at vref and the l halves at vss.
vhigh high_src 0 {vdd}
rhigh high_src high 50
xdrive_p low low low low low low low low low high high high high high high high high high
+ bh8_p bh7_p bh6_p bh5_p bh4_p bh3_p bh2_p bh1_p bh0_p
+ bl8_p bl7_p bl6_p bl5_p bl4_p bl3_p bl2_p bl1_p bl0_p vref dvdd vss dac_driver
xdrive_n low low low low low low low low low high high high high high high high high high
+ bh8_n bh7_n bh6_n bh5_n bh4_n bh3_n bh2_n bh1_n bh0_n
+ bl8_n bl7_n bl6_n bl5_n bl4_n bl3_n bl2_n bl1_n bl0_n vref dvdd vss dac_driver

* Hold the sampling switches off
vvin vin_src 0 {vcm}
rvin vin_src vin 50
xsw_p vin top_p sample sample_n avdd vss bootstrap_switch
xsw_n vin top_n sample sample_n avdd vss bootstrap_switch

* Load the plates with the comparator inputs in reset
.include circuits/cmp_core.spice
xcmp top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b low cmp_a cmp_b vref avdd vss cmp_core

* Start the plates a full scale apart
.ic v(top_p)=1.5 v(top_n)=0.3

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

.control
set num_threads=1
save v(top_p) v(top_n) v(ron_p) v(ron_n) v(ron_p_src)
tran 10p 12n 0 20p

* Report the on-resistance
unlet across
unlet source_v
let ron_across = v(ron_p) - v(ron_n)
let ron_drop = v(ron_p_src) - v(ron_p)
meas tran across find ron_across at=0.5n > short_meas.log
meas tran source_v find ron_drop at=0.5n >> short_meas.log
let ron_ohm = across / (source_v / 50)
echo ron_ohm = $&ron_ohm

* Report the residue
unlet start
unlet residue
let vdiff = v(top_p) - v(top_n)
let when = 1e-9 + 0.5 * 200e-9 / 13
meas tran start find vdiff at=0.5n >> short_meas.log
meas tran residue find vdiff at=$&when >> short_meas.log
if abs(start) < 1.1
  echo short: the plates did not start a full scale apart
  quit 1
end
let residue_mv = 1000 * abs(residue)
echo residue_mv = $&residue_mv
.endc
.end
