SCOLA power over two conversions with the synthesised controller
.include circuits/cmp_core.spice
.include circuits/scola_analog.spice
.include build/rtl/sar_logic_cells.spice
.include build/rtl/sar_logic_gates.spice

.param period=15.38n

* supplies through 1 ohm, reference through 10 ohm
vavdd avdd_source 0 {vdd}
ravdd avdd_source avdd 1
vdvdd dvdd_source 0 {vdd}
rdvdd dvdd_source dvdd 1
vvref vref_source 0 {vref}
rvref vref_source vref 10

* clock and reset through 50 ohm; reset ends a quarter cycle after the second rising edge
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {2.25*period} 0 {2.25*period+100p} {vdd})
rrst rst_source rst_n 50

* a DC input of +0.3 V differential, so that both kinds of decision occur
vinp vin_p_source 0 {vcm+0.15}
rinp vin_p_source vin_p 50
vinn vin_n_source 0 {vcm-0.15}
rinn vin_n_source vin_n 50

xlogic clk rst_n cmp_a cmp_b sample_i short_i clk_a_i clk_b_i pump_a_i pump_b_i coarse_a_i coarse_b_i
+ dp_h8 dp_h7 dp_h6 dp_h5 dp_h4 dp_h3 dp_h2 dp_h1 dp_h0
+ dp_l8 dp_l7 dp_l6 dp_l5 dp_l4 dp_l3 dp_l2 dp_l1 dp_l0
+ dn_h8 dn_h7 dn_h6 dn_h5 dn_h4 dn_h3 dn_h2 dn_h1 dn_h0
+ dn_l8 dn_l7 dn_l6 dn_l5 dn_l4 dn_l3 dn_l2 dn_l1 dn_l0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid dvdd 0 sar_logic_gates

xdut vin_p vin_n rst_n sample_i short_i clk_a_i clk_b_i pump_a_i pump_b_i coarse_a_i coarse_b_i
+ dp_h8 dp_h7 dp_h6 dp_h5 dp_h4 dp_h3 dp_h2 dp_h1 dp_h0
+ dp_l8 dp_l7 dp_l6 dp_l5 dp_l4 dp_l3 dp_l2 dp_l1 dp_l0
+ dn_h8 dn_h7 dn_h6 dn_h5 dn_h4 dn_h3 dn_h2 dn_h1 dn_h0
+ dn_l8 dn_l7 dn_l6 dn_l5 dn_l4 dn_l3 dn_l2 dn_l1 dn_l0
+ cmp_a cmp_b vref avdd dvdd 0 scola_analog

* data outputs into an estimated pad-ring wire and buffer input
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
cvalid valid 0 5f

* The KLU solver reads the same power as the default in under half the time on
* the controller's 2800 transistors.
.options klu

.control
set num_threads=1
save v(avdd) i(vavdd) v(dvdd) i(vdvdd) v(vref) i(vvref) v(valid)
* the first conversion opens at the fifth rising edge (5 T) and the second at 18 T
* A 0.5 ns step ceiling leaves the edges to the error control and keeps the run near 6 minutes.
tran 0.5n 485n
wrdata supplies.txt v(avdd) i(vavdd) v(dvdd) i(vdvdd) v(vref) i(vvref)
.endc
.end
