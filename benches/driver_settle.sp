DAC driver settling on the largest capacitor

* supplies and reference
vavdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 1
vvref vref_src 0 {vref}
rvref vref_src vref 10

* largest half switched down at 2 ns, the other largest half switched up at 32 ns
vdh8 dh8_src 0 pulse(0 {vdd} 2n 100p 100p 60n 120n)
rdh8 dh8_src dh8 50
vdl8 dl8_src 0 pulse({vdd} 0 32n 100p 100p 60n 120n)
rdl8 dl8_src dl8 50

* remaining controls in their reset state
vlow low_src 0 0
rlow low_src low 50
vhigh high_src 0 {vdd}
rhigh high_src high 50

xdrv dh8 low low low low low low low low dl8 high high high high high high high high
+ bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 vref dvdd 0 dac_driver
xdac top bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 vref 0 cdac

* comparator inputs on the top plate, estimate for two main and two calibration gates
ctop top 0 30f
.ic v(top)={vcm}

.control
set num_threads=1
save v(top) v(bh8) v(bl8)
tran 5p 60n

* settle band of 0.25 LSB differential, 0.29 mV on one side
meas tran vdown find v(top) at=30n
meas tran vup find v(top) at=60n
meas tran step_down_v find v(top) at=1.9n
let err_down = abs(v(top) - vdown)
let err_up = abs(v(top) - vup)
meas tran tdown when err_down=0.29m fall=last from=2n to=30n
meas tran tup when err_up=0.29m fall=last from=32n to=60n
if (tdown > 0) & (tup > 0)
  let settle_down_ns = (tdown - 2.05n) * 1e9
  let settle_up_ns = (tup - 32.05n) * 1e9
  let step_mv = abs(vdown - step_down_v) * 1e3
  print step_mv settle_down_ns settle_up_ns
  if settle_down_ns > settle_up_ns
    let settle_ns = settle_down_ns
  else
    let settle_ns = settle_up_ns
  end
  print settle_ns
else
  echo "settling measure found no event"
  quit 1
end
.endc
.end
