* Sampler distortion at 5 MS/s

* Feed the supplies and reference
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 1
rvss vss 0 1
vvref vref_src 0 {vref}
rvref vref_src vref 10

* Drive the input at -1 dBFS
.param tbit={200n/13}
.param amplitude={0.6*10**(-1/20)}
.param fin={31/64*5e6}
vinp vin_p_src 0 sin({vcm} {amplitude} {fin} 0 0 0)
vinn vin_n_src 0 sin({vcm} {-amplitude} {fin} 0 0 0)
rinp vin_p_src vin_p 50
rinn vin_n_src vin_n 50

* Derive the sample phases in the clock driver
* sample_i crosses mid-supply at 0.5 T and 1.5 T of every conversion
vsample_i sample_src 0 pulse(0 {vdd} {0.5*tbit-50p} 100p 100p {tbit-100p} 200n)
rsample_i sample_src sample_i 50
vlow low_src 0 0
rlow low_src low 50
xclock sample_i low low low low low low low sample sample_n short short_n clk_a clk_b pump_a pump_b
+ coarse_a coarse_b dvdd vss clock_driver

* Place the sampling switches
xsw_p vin_p top_p sample sample_n avdd vss bootstrap_switch
xsw_n vin_n top_n sample sample_n avdd vss bootstrap_switch

* Hold the calibration short open
xshort top_p top_n short short_n avdd vss cal_short

* Load each plate with its array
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

* Load the plates with the comparator inputs
* Both comparators stay in reset (clocks low) as they are at the sampling edge,
* and the pumps are held in reset.
.include circuits/cmp_core.spice
xcmp top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b low cmp_a cmp_b vref avdd vss cmp_core

* reltol=1e-4 reads the SFDR within 0.3 dB of 1e-5 at tt and ff_hot (96.9 and
* 92.2 dB) in 37 % less time.
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear klu

.control
set num_threads=1
save v(top_p) v(top_n)
* A 1 ns step ceiling lets the error control take long steps in the hold phases.
* Against a 0.2 ns ceiling it moved the held values by under 7 uV.
tran 0.1n 13.2u 0 1n

* Read each held value
* Two conversions let the boost capacitors settle, then one value is read at
* 11 T of each of the next 64 conversions, when the last decision is taken, so
* that the whole droop of the hold counts. A missed measure leaves held unset,
* which stops the run.
let vdiff = v(top_p) - v(top_n)
shell rm -f sampler_samples.txt
set numdgt=12
let k = 0
while k < 64
  unlet held
  let when = (k + 2) * 200e-9 + 11 * 200e-9 / 13
  meas tran held find vdiff at=$&when >> sampler_meas.log
  print held >> sampler_samples.txt
  let k = k + 1
end
echo samples written to sampler_samples.txt
.endc
.end
