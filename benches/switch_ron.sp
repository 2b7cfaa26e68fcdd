* Bootstrap switch on-resistance over the input range

* Feed the supplies
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {vdd}
rdvdd dvdd_src dvdd 1
rvss vss 0 1

* Derive the sample phase in the clock driver
.param tbit={200n/13}
vsample_i sample_src 0 pulse(0 {vdd} {0.5*tbit-50p} 100p 100p {tbit-100p} 200n)
rsample_i sample_src sample_i 50
vlow low_src 0 0
rlow low_src low 50
xclock sample_i low low low low low low low sample sample_n short short_n clk_a clk_b pump_a pump_b
+ coarse_a coarse_b dvdd vss clock_driver

* Track 13 input levels
* Each switch carries about 50 uA from a source 10 mV above its input, and its
* resistance is read across its own terminals.
vin0 in0_src 0 0.3
rin0 in0_src in0 50
vtop0 top0_src 0 {0.3+10m}
rtop0 top0_src top0 50
xsw0 in0 top0 sample sample_n avdd vss bootstrap_switch
vin1 in1_src 0 0.4
rin1 in1_src in1 50
vtop1 top1_src 0 {0.4+10m}
rtop1 top1_src top1 50
xsw1 in1 top1 sample sample_n avdd vss bootstrap_switch
vin2 in2_src 0 0.5
rin2 in2_src in2 50
vtop2 top2_src 0 {0.5+10m}
rtop2 top2_src top2 50
xsw2 in2 top2 sample sample_n avdd vss bootstrap_switch
vin3 in3_src 0 0.6
rin3 in3_src in3 50
vtop3 top3_src 0 {0.6+10m}
rtop3 top3_src top3 50
xsw3 in3 top3 sample sample_n avdd vss bootstrap_switch
vin4 in4_src 0 0.7
rin4 in4_src in4 50
vtop4 top4_src 0 {0.7+10m}
rtop4 top4_src top4 50
xsw4 in4 top4 sample sample_n avdd vss bootstrap_switch
vin5 in5_src 0 0.8
rin5 in5_src in5 50
vtop5 top5_src 0 {0.8+10m}
rtop5 top5_src top5 50
xsw5 in5 top5 sample sample_n avdd vss bootstrap_switch
vin6 in6_src 0 0.9
rin6 in6_src in6 50
vtop6 top6_src 0 {0.9+10m}
rtop6 top6_src top6 50
xsw6 in6 top6 sample sample_n avdd vss bootstrap_switch
vin7 in7_src 0 1.0
rin7 in7_src in7 50
vtop7 top7_src 0 {1.0+10m}
rtop7 top7_src top7 50
xsw7 in7 top7 sample sample_n avdd vss bootstrap_switch
vin8 in8_src 0 1.1
rin8 in8_src in8 50
vtop8 top8_src 0 {1.1+10m}
rtop8 top8_src top8 50
xsw8 in8 top8 sample sample_n avdd vss bootstrap_switch
vin9 in9_src 0 1.2
rin9 in9_src in9 50
vtop9 top9_src 0 {1.2+10m}
rtop9 top9_src top9 50
xsw9 in9 top9 sample sample_n avdd vss bootstrap_switch
vin10 in10_src 0 1.3
rin10 in10_src in10 50
vtop10 top10_src 0 {1.3+10m}
rtop10 top10_src top10 50
xsw10 in10 top10 sample sample_n avdd vss bootstrap_switch
vin11 in11_src 0 1.4
rin11 in11_src in11 50
vtop11 top11_src 0 {1.4+10m}
rtop11 top11_src top11 50
xsw11 in11 top11 sample sample_n avdd vss bootstrap_switch
vin12 in12_src 0 1.5
rin12 in12_src in12 50
vtop12 top12_src 0 {1.5+10m}
rtop12 top12_src top12 50
xsw12 in12 top12 sample sample_n avdd vss bootstrap_switch

.options reltol=1e-5 vntol=1e-8 method=gear

.control
set num_threads=1
set numdgt=8
save v(in0) v(top0) v(top0_src) v(in1) v(top1) v(top1_src) v(in2) v(top2) v(top2_src) v(in3) v(top3) v(top3_src) v(in4) v(top4) v(top4_src) v(in5) v(top5) v(top5_src) v(in6) v(top6) v(top6_src) v(in7) v(top7) v(top7_src) v(in8) v(top8) v(top8_src) v(in9) v(top9) v(top9_src) v(in10) v(top10) v(top10_src) v(in11) v(top11) v(top11_src) v(in12) v(top12) v(top12_src)
tran 20p 230n 0 50p

* Read each switch late in the second track phase
* A level that gives no finite positive resistance stops the run, because a
* NaN or a negative value would otherwise pass the limit.
let when = 200e-9 + 1.4 * 200e-9 / 13
let k = 0
while k < 13
  set index = "$&k"
  let across = v(top{$index}) - v(in{$index})
  let through = (v(top{$index}_src) - v(top{$index})) / 50
  unlet va
  unlet ia
  meas tran va find across at=$&when >> switch_ron_meas.log
  meas tran ia find through at=$&when >> switch_ron_meas.log
  let ron = va / ia
  echo level $&k ron $&ron >> switch_ron_meas.log
  if not ((ron > 0) & (ron < 1e9))
    echo switch_ron: level $&k gave no finite positive resistance ($&ron ohm)
    quit 1
  end
  if k = 0
    let worst = ron
  end
  if ron > worst
    let worst = ron
  end
  let k = k + 1
end
let ron_max_ohm = worst
echo ron_max_ohm = $&ron_max_ohm
.endc
.end
