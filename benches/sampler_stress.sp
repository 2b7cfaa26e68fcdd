* Sampler stress with 0.2 V overrange

* Feed the supplies and reference
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 1
rvss vss 0 1
vvref vref_src 0 {vref}
rvref vref_src vref 10

* Drive each input 0.2 V beyond full scale
* Each side swings from 0.1 V to 1.7 V at half the sample rate, phased so that
* every sampling edge falls on a crest, alternately of vin_p and of vin_n. The
* boosted gate then tracks its highest input, and the held plate meets the
* opposite crest one conversion later.
.param tbit={200n/13}
.param amplitude=0.8
.param fin=2.5e6
.param phase={90-360*fin*1.5*tbit}
vinp vin_p_src 0 sin({vcm} {amplitude} {fin} 0 0 {phase})
vinn vin_n_src 0 sin({vcm} {-amplitude} {fin} 0 0 {phase})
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

* Tighten the time step on purpose, because at reltol 1e-4 and 0.5 ns the
* overshoot of the clock phases read up to 6 mV low
.options reltol=1e-5 method=gear

.control
set num_threads=1
tran 0.1n 0.85u

* Write every node for the stress reduction
set filetype=binary
write sampler_stress.raw
echo waveforms written to sampler_stress.raw
.endc
.end
