SCOLA noise: input-referred noise of comparator A in cmp_core, an estimate
.include circuits/cmp_core.spice

* This bench gives an estimate, not a transient noise run. The double tail's
* first stage integrates the pair's differential current on fn and fp for a
* time tint, so its input-referred noise is the input noise density weighted
* by the integrator's window, sinc^2(pi f tint), which is 1/(2 tint) wide for
* white noise. The transient part measures tint. The .noise part holds fn and
* fp at 0.75 vdd, the middle of their fall from vdd to the latch's vdd/2, reads
* the differential current there through 0 V sources, and refers it to the
* input. The latch's own noise is divided by the first stage's gain and is
* left out.

.param vos_step=0.0005

* supplies and reference
vdd avdd_src 0 {vdd}
rdd avdd avdd_src 1
vhalf half 0 {vdd/2}
vrf vref_src 0 {vref}
rrf vref vref_src 10

* inputs through 50 ohm: 0.5 mV of differential input for the transient,
* the ac source of .noise in the positive input
vcm cm 0 {vcm}
vip ip cm dc {vos_step/2} ac 1
vin in cm dc {-vos_step/2}
rip top_p ip 50
rin top_n in 50

* calibration nodes held at vref by the core's reset, comparator B idle
vrs rst_n_src 0 0
rrs rst_n rst_n_src 50
vcb clk_b_src 0 0
rcb clk_b clk_b_src 50
vpump pump_src 0 0
rpa pump_a pump_src 50
rpb pump_b pump_src 50
vk coarse_src 0 0
rka coarse_a coarse_src 50
rkb coarse_b coarse_src 50

* clk_a: one firing for the transient, held high for .noise
vca clk_a_src 0 dc {vdd} pulse(0 {vdd} 2n 0.1n 0.1n 7.6n 15.38n)
rca clk_a clk_a_src 50

xcore top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vref avdd 0 cmp_core

* For .noise, fn and fp are held at 0.75 vdd through zero-volt sense sources
* and the differential current appears as a voltage on a 1 ohm
* transresistance. The noiseless resistors are open (1 Tohm) for the
* transient and closed (1 mohm) for .noise.
vfix fix 0 {0.75*vdd}
vsp fix fix_p 0
vsn fix fix_n 0
rfp fix_p xcore.xcmp_a.fn 1e12 noisy=0
rfn fix_n xcore.xcmp_a.fp 1e12 noisy=0
hsense sense 0 vsp 1
hsense2 sense2 0 vsn 1

.control
set num_threads=1

* integration time: from clk_a at half swing to the mean of fn and fp at vdd/2
save v(half) v(clk_a) v(xcore.xcmp_a.fn) v(xcore.xcmp_a.fp)
tran 10p 10n
let clk_d = v(clk_a) - v(half)
meas tran t_clk when clk_d=0 rise=1
let fmean_d = (v(xcore.xcmp_a.fn) + v(xcore.xcmp_a.fp)) / 2 - v(half)
meas tran t_fall when fmean_d=0 fall=1 from=2n
if (t_clk > 1n) & (t_fall > t_clk)
  let tint = t_fall - t_clk
  let tint_ps = tint * 1e12
  print tint_ps
  set tint_s = "$&tint"
else
  echo "noise: the integration time was not found"
  quit 1
end

* fn and fp now held at 0.75 vdd through noiseless resistors
delete all
alter rfp = 1m
alter rfn = 1m
noise v(sense, sense2) vip dec 20 10k 100g
setplot noise1
* one-sided input density weighted by the integrator window
let f = frequency
let x = pi * f * $tint_s
let win = (sin(x) / x) ^ 2
let dens = inoise_spectrum ^ 2 * win
let total = integ(dens)
let vn = sqrt(total[length(total) - 1])
let input_noise_mv = vn * 1e3
let white_nv = inoise_spectrum[length(f) / 2] * 1e9
print white_nv
print input_noise_mv
.endc
.end
