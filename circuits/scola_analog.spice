* SCOLA analog top level

.subckt scola_analog vin_p vin_n rst_n
+ sample_i short_i clk_a_i clk_b_i pump_a_i pump_b_i coarse_a_i coarse_b_i
+ dp_h8 dp_h7 dp_h6 dp_h5 dp_h4 dp_h3 dp_h2 dp_h1 dp_h0
+ dp_l8 dp_l7 dp_l6 dp_l5 dp_l4 dp_l3 dp_l2 dp_l1 dp_l0
+ dn_h8 dn_h7 dn_h6 dn_h5 dn_h4 dn_h3 dn_h2 dn_h1 dn_h0
+ dn_l8 dn_l7 dn_l6 dn_l5 dn_l4 dn_l3 dn_l2 dn_l1 dn_l0
+ cmp_a cmp_b vref avdd dvdd vss

* clock and control drivers
xclocks sample_i short_i clk_a_i clk_b_i pump_a_i pump_b_i coarse_a_i coarse_b_i
+ sample sample_n short short_n clk_a clk_b pump_a pump_b coarse_a coarse_b dvdd vss clock_driver

* sampling switches
xswitch_p vin_p top_p sample sample_n avdd vss bootstrap_switch
xswitch_n vin_n top_n sample sample_n avdd vss bootstrap_switch

* capacitor arrays
xdac_p top_p bp_h8 bp_h7 bp_h6 bp_h5 bp_h4 bp_h3 bp_h2 bp_h1 bp_h0
+ bp_l8 bp_l7 bp_l6 bp_l5 bp_l4 bp_l3 bp_l2 bp_l1 bp_l0 vref vss cdac
xdac_n top_n bn_h8 bn_h7 bn_h6 bn_h5 bn_h4 bn_h3 bn_h2 bn_h1 bn_h0
+ bn_l8 bn_l7 bn_l6 bn_l5 bn_l4 bn_l3 bn_l2 bn_l1 bn_l0 vref vss cdac

* bottom-plate drivers
xdrive_p dp_h8 dp_h7 dp_h6 dp_h5 dp_h4 dp_h3 dp_h2 dp_h1 dp_h0
+ dp_l8 dp_l7 dp_l6 dp_l5 dp_l4 dp_l3 dp_l2 dp_l1 dp_l0
+ bp_h8 bp_h7 bp_h6 bp_h5 bp_h4 bp_h3 bp_h2 bp_h1 bp_h0
+ bp_l8 bp_l7 bp_l6 bp_l5 bp_l4 bp_l3 bp_l2 bp_l1 bp_l0 vref dvdd vss dac_driver
xdrive_n dn_h8 dn_h7 dn_h6 dn_h5 dn_h4 dn_h3 dn_h2 dn_h1 dn_h0
+ dn_l8 dn_l7 dn_l6 dn_l5 dn_l4 dn_l3 dn_l2 dn_l1 dn_l0
+ bn_h8 bn_h7 bn_h6 bn_h5 bn_h4 bn_h3 bn_h2 bn_h1 bn_h0
+ bn_l8 bn_l7 bn_l6 bn_l5 bn_l4 bn_l3 bn_l2 bn_l1 bn_l0 vref dvdd vss dac_driver

* calibration short and comparator core
xshort top_p top_n short short_n avdd vss cal_short
xcore top_p top_n clk_a clk_b pump_a pump_b coarse_a coarse_b rst_n cmp_a cmp_b vref avdd vss cmp_core

* top-plate routing from the arrays to the core, estimate 15 fF a side
cw_top_p top_p vss 15f
cw_top_n top_n vss 15f
.ends scola_analog
