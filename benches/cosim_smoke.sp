SCOLA controller in d_cosim with a fixed comparator pattern

.param period=15.38n

* clock and reset through 50 ohm, reset released a quarter cycle after the second rising edge
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {2.25*period} 0 {2.25*period+100p} {vdd})
rrst rst_source rst_n 50

* comparator A always decides high and B always low
vcmpa cmp_a_source 0 {vdd}
rcmpa cmp_a_source cmp_a 50
vcmpb cmp_b_source 0 0
rcmpb cmp_b_source cmp_b 50

* bridges into the controller
abridge_in [clk rst_n cmp_a cmp_b] [clk_d rst_n_d cmp_a_d cmp_b_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* controller ports follow the cosim vectors from their most significant bit
acontroller [cmp_b_d cmp_a_d rst_n_d clk_d]
+ [valid_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ dn_l8_d dn_l7_d dn_l6_d dn_l5_d dn_l4_d dn_l3_d dn_l2_d dn_l1_d dn_l0_d
+ dn_h8_d dn_h7_d dn_h6_d dn_h5_d dn_h4_d dn_h3_d dn_h2_d dn_h1_d dn_h0_d
+ dp_l8_d dp_l7_d dp_l6_d dp_l5_d dp_l4_d dp_l3_d dp_l2_d dp_l1_d dp_l0_d
+ dp_h8_d dp_h7_d dp_h6_d dp_h5_d dp_h4_d dp_h3_d dp_h2_d dp_h1_d dp_h0_d
+ coarse_b_d coarse_a_d pump_b_d pump_a_d clk_b_d clk_a_d short_d sample_d] controller
.model controller d_cosim(simulation="$ROOT/build/rtl/sar_logic_cosim.so" delay=100p)

* observed outputs
abridge_out [valid_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ pump_a_d pump_b_d coarse_a_d]
+ [valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ pump_a pump_b coarse_a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* outputs into an estimated kit-cell input and wire
cvalid valid 0 5f
cdata9 data9 0 5f
cdata8 data8 0 5f
cdata7 data7 0 5f
cdata6 data6 0 5f
cdata5 data5 0 5f
cdata4 data4 0 5f
cdata3 data3 0 5f
cdata2 data2 0 5f
cdata1 data1 0 5f
cdata0 data0 0 5f
cpump_a pump_a 0 5f
cpump_b pump_b 0 5f
ccoarse_a coarse_a 0 5f

.control
set num_threads=1
save v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(pump_a) v(pump_b) v(coarse_a)

* run reset and five conversions, which open at 5 T, 18 T and so on
tran 20p 1253.47n

* threshold at half the lowest supply of any corner
let half = 0.85

* weigh the data bits
let code = 512*(v(data9) gt half) + 256*(v(data8) gt half) + 128*(v(data7) gt half)
+ + 64*(v(data6) gt half) + 32*(v(data5) gt half) + 16*(v(data4) gt half) + 8*(v(data3) gt half)
+ + 4*(v(data2) gt half) + 2*(v(data1) gt half) + (v(data0) gt half)

* count valid rises over the run
let high = v(valid) gt half
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let valid_count = mean(rises)*(points-1)

* read the first two codes as valid falls, when data has settled
meas tran first_code find code when v(valid)=0.85 fall=1
meas tran second_code find code when v(valid)=0.85 fall=2

* time the strobes and pump steps
meas tran valid_period trig v(valid) val=0.85 rise=1 targ v(valid) val=0.85 rise=2
meas tran valid_width trig v(valid) val=0.85 rise=1 targ v(valid) val=0.85 fall=1
meas tran pump_a_width trig v(pump_a) val=0.85 rise=1 targ v(pump_a) val=0.85 fall=1
meas tran pump_b_width trig v(pump_b) val=0.85 rise=1 targ v(pump_b) val=0.85 fall=1
meas tran coarse_a_level find v(coarse_a) at=1250n
echo "valid_count = $&valid_count"
.endc
.end
