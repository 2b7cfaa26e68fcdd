* Switching stress with every clock driver input running

* Feed the supplies and reference
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 1
rvss vss 0 1
vvref vref_src 0 {vref}
rvref vref_src vref 10

* Hold both inputs near vcm
* The array stays at its reset code, so the plates keep the sampled inputs
* through every firing. Inputs within a few mV of each other keep the
* comparators and cal_short where the converter has them once it has resolved
* the first bits. sampler_stress covers the overrange.
.param tbit={200n/13}
vinp vin_p_src 0 {vcm+2m}
vinn vin_n_src 0 {vcm-2m}
rinp vin_p_src vin_p 50
rinn vin_n_src vin_n 50

* Start the plates at vcm, where the converter keeps them, in place of the
* arbitrary level that the operating point gives them with the switches off
.ic v(top_p)={vcm} v(top_n)={vcm}

* Drive every clock driver input with 100 ps edges, as the converter's bridges do
* Cycle k of a conversion opens at k*tbit. sample_i is high from 0.5 to 1.5
* tbit, short_i from 11.5 to 13 tbit. A fires in cycles 2 to 12 of an even
* conversion and 3 to 11 of an odd one, and B the other way round. Each pump
* pulse is the second half of its comparator's calibrating firing in cycle 12.
* coarse_a and coarse_b fall as their coarse windows end and rise again as a
* reset would raise them, so both edges of every input are seen.
vsample_i sample_src 0 pulse(0 {vdd} {0.5*tbit-50p} 100p 100p {tbit-100p} 200n)
rsample_i sample_src sample_i 50
vshort_i short_src 0 pulse(0 {vdd} {11.5*tbit-50p} 100p 100p {1.5*tbit-100p} 200n)
rshort_i short_src short_i 50
vclk_a_i clk_a_src 0 pwl(0 0 {2*tbit-50p} 0 {2*tbit+50p} {vdd} {3*tbit-50p} {vdd} {3*tbit+50p} 0
+ {4*tbit-50p} 0 {4*tbit+50p} {vdd} {5*tbit-50p} {vdd} {5*tbit+50p} 0
+ {6*tbit-50p} 0 {6*tbit+50p} {vdd} {7*tbit-50p} {vdd} {7*tbit+50p} 0
+ {8*tbit-50p} 0 {8*tbit+50p} {vdd} {9*tbit-50p} {vdd} {9*tbit+50p} 0
+ {10*tbit-50p} 0 {10*tbit+50p} {vdd} {11*tbit-50p} {vdd} {11*tbit+50p} 0
+ {12*tbit-50p} 0 {12*tbit+50p} {vdd} {13*tbit-50p} {vdd} {13*tbit+50p} 0
+ {16*tbit-50p} 0 {16*tbit+50p} {vdd} {17*tbit-50p} {vdd} {17*tbit+50p} 0
+ {18*tbit-50p} 0 {18*tbit+50p} {vdd} {19*tbit-50p} {vdd} {19*tbit+50p} 0
+ {20*tbit-50p} 0 {20*tbit+50p} {vdd} {21*tbit-50p} {vdd} {21*tbit+50p} 0
+ {22*tbit-50p} 0 {22*tbit+50p} {vdd} {23*tbit-50p} {vdd} {23*tbit+50p} 0
+ {24*tbit-50p} 0 {24*tbit+50p} {vdd} {25*tbit-50p} {vdd} {25*tbit+50p} 0 {26*tbit} 0) r=0
rclk_a_i clk_a_src clk_a_i 50
vclk_b_i clk_b_src 0 pwl(0 0 {3*tbit-50p} 0 {3*tbit+50p} {vdd} {4*tbit-50p} {vdd} {4*tbit+50p} 0
+ {5*tbit-50p} 0 {5*tbit+50p} {vdd} {6*tbit-50p} {vdd} {6*tbit+50p} 0
+ {7*tbit-50p} 0 {7*tbit+50p} {vdd} {8*tbit-50p} {vdd} {8*tbit+50p} 0
+ {9*tbit-50p} 0 {9*tbit+50p} {vdd} {10*tbit-50p} {vdd} {10*tbit+50p} 0
+ {11*tbit-50p} 0 {11*tbit+50p} {vdd} {12*tbit-50p} {vdd} {12*tbit+50p} 0 {13*tbit} 0
+ {15*tbit-50p} 0 {15*tbit+50p} {vdd} {16*tbit-50p} {vdd} {16*tbit+50p} 0
+ {17*tbit-50p} 0 {17*tbit+50p} {vdd} {18*tbit-50p} {vdd} {18*tbit+50p} 0
+ {19*tbit-50p} 0 {19*tbit+50p} {vdd} {20*tbit-50p} {vdd} {20*tbit+50p} 0
+ {21*tbit-50p} 0 {21*tbit+50p} {vdd} {22*tbit-50p} {vdd} {22*tbit+50p} 0
+ {23*tbit-50p} 0 {23*tbit+50p} {vdd} {24*tbit-50p} {vdd} {24*tbit+50p} 0
+ {25*tbit-50p} 0 {25*tbit+50p} {vdd} {26*tbit-50p} {vdd} {26*tbit+50p} 0
+ {29*tbit-50p} 0 {29*tbit+50p} {vdd} {30*tbit-50p} {vdd} {30*tbit+50p} 0
+ {31*tbit-50p} 0 {31*tbit+50p} {vdd} {32*tbit-50p} {vdd} {32*tbit+50p} 0
+ {33*tbit-50p} 0 {33*tbit+50p} {vdd} {34*tbit-50p} {vdd} {34*tbit+50p} 0
+ {35*tbit-50p} 0 {35*tbit+50p} {vdd} {36*tbit-50p} {vdd} {36*tbit+50p} 0
+ {37*tbit-50p} 0 {37*tbit+50p} {vdd} {38*tbit-50p} {vdd} {38*tbit+50p} 0 {39*tbit} 0) r={13*tbit}
rclk_b_i clk_b_src clk_b_i 50
vpump_a_i pump_a_src 0 pulse(0 {vdd} {12.5*tbit-50p} 100p 100p {0.5*tbit-100p} 400n)
rpump_a_i pump_a_src pump_a_i 50
vpump_b_i pump_b_src 0 pulse(0 {vdd} {200n+12.5*tbit-50p} 100p 100p {0.5*tbit-100p} 400n)
rpump_b_i pump_b_src pump_b_i 50
vcoarse_a_i coarse_a_src 0 pwl(0 {vdd} {12*tbit-50p} {vdd} {12*tbit+50p} 0 {38*tbit-50p} 0 {38*tbit+50p} {vdd})
rcoarse_a_i coarse_a_src coarse_a_i 50
vcoarse_b_i coarse_b_src 0 pwl(0 {vdd} {25*tbit-50p} {vdd} {25*tbit+50p} 0 {51*tbit-50p} 0 {51*tbit+50p} {vdd})
rcoarse_b_i coarse_b_src coarse_b_i 50
xclock sample_i short_i clk_a_i clk_b_i pump_a_i pump_b_i coarse_a_i coarse_b_i sample sample_n short short_n
+ clk_a clk_b pump_a pump_b coarse_a coarse_b dvdd vss clock_driver

* Place the sampling switches
xsw_p vin_p top_p sample sample_n avdd vss bootstrap_switch
xsw_n vin_n top_n sample sample_n avdd vss bootstrap_switch

* Close the calibration short for each calibrating firing
xshort top_p top_n short short_n avdd vss cal_short

* Load each plate with its array
xdac_p top_p bh8_p bh7_p bh6_p bh5_p bh4_p bh3_p bh2_p bh1_p bh0_p
+ bl8_p bl7_p bl6_p bl5_p bl4_p bl3_p bl2_p bl1_p bl0_p vref vss cdac
xdac_n top_n bh8_n bh7_n bh6_n bh5_n bh4_n bh3_n bh2_n bh1_n bh0_n
+ bl8_n bl7_n bl6_n bl5_n bl4_n bl3_n bl2_n bl1_n bl0_n vref vss cdac

* Hold the bottom plates at the reset code through their drivers
* A low control puts a half at vref and a high one puts it at vss, so the h
* halves sit at vref and the l halves at vss.
vlow low_src 0 0
rlow low_src low 50
vhigh high_src 0 {vdd}
rhigh high_src high 50
xdrive_p low low low low low low low low low high high high high high high high high high
+ bh8_p bh7_p bh6_p bh5_p bh4_p bh3_p bh2_p bh1_p bh0_p
+ bl8_p bl7_p bl6_p bl5_p bl4_p bl3_p bl2_p bl1_p bl0_p vref dvdd vss dac_driver
xdrive_n low low low low low low low low low high high high high high high high high high
+ bh8_n bh7_n bh6_n bh5_n bh4_n bh3_n bh2_n bh1_n bh0_n
+ bl8_n bl7_n bl6_n bl5_n bl4_n bl3_n bl2_n bl1_n bl0_n vref dvdd vss dac_driver

* Load the plates with the comparators, out of reset and firing on the held plates
.include circuits/cmp_core.spice
xcmp top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b high cmp_a cmp_b vref avdd vss cmp_core

* Tighten the time step on purpose, because at reltol 1e-4 and 0.5 ns the
* overshoot of the clock phases read up to 6 mV low
.options reltol=1e-5 method=gear

.control
set num_threads=1
tran 0.1n 0.85u

* Write every node for the stress reduction
set filetype=binary
write switching_stress.raw
echo waveforms written to switching_stress.raw
.endc
.end
