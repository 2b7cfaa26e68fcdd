* Calibration charge pump
.subckt cal_pump outp outn pump coarse rst_n calp caln vref avdd vss

* Delayed pump
* Two minimum inverters, each loaded with about 20 fF of gate capacitance,
* delay pump by 1.1 ns at ff, 1.89 V and -40 C (switching_stress). The share
* switches need pump and its delayed copy, the precharge switches need both
* low, so the two never conduct together at either edge of pump. The load
* keeps each inverter's own input coupling small. With 0.5 um inverters and no
* load, pump_d rang 0.21 V above avdd and 0.31 V below vss at that corner. The
* n-channel part holds the node near avdd, the p-channel part near vss.
xd1p pump_1 pump avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1n pump_1 pump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1cn vss pump_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1cp avdd pump_1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2p pump_d pump_1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n pump_d pump_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2cn vss pump_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2cp avdd pump_d avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Idle while pump and pump_d are low
xi1p idle_1 pump avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2p idle pump_d idle_1 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n idle pump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n idle pump_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p idle_n idle avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3n idle_n idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable a on outp
* pump falls first and pump_d last, so pump_d's device sits next to the output
* and pump's next to vss, and the nodes inside the stack are charged from the
* output before they float. With the comparator output on top they sat at vss
* under an off device, and pump_d's fall kicked them to -0.5 V, which put 2.39 V
* across the top device and forward-biased its junctions at every pump pulse.
xa1p ena_n outp avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2p ena_n pump_d avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3p ena_n pump avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1n ena_n pump_d ena_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2n ena_1 outp ena_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa3n ena_2 pump vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4p ena ena_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4n ena ena_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable b on outn
xb1p enb_n outn avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p enb_n pump_d avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3p enb_n pump avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n enb_n pump_d enb_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2n enb_1 outn enb_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb3n enb_2 pump vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4p enb enb_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4n enb enb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Coarse select
xkp coarse_n coarse avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkn coarse_n coarse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* calp raised on outn, lowered on outp
* Each branch is drawn on one diffusion (share switch, fine capacitor,
* precharge switch) with its coarse select and coarse capacitor beside it, so
* that the drawn capacitors and not the wiring set the steps. The up nodes
* (1.0 to 1.8 V) use p-channel gate to vss, inverted over their whole swing.
* The down nodes (0 to 1.4 V) use low-Vt n-channel gate to avdd, which stays
* inverted up to about 1.4 V where regular Vt would fade out near vref.
* Every update shares an up node onto one calibration node and a down node onto
* the other, so the common mode moves by (Cup (avdd - cm) - Cdown cm) / 2C. The
* up nodes carry twice the down nodes' capacitance, junctions and wiring
* included, so that the common mode rests near 2/3 avdd, 1.2 V at 1.8 V, where
* reset leaves it, in place of drifting to avdd/2 where the regular-Vt pair
* loses half its transconductance. Fine nodes are about 10 fF up and 5 fF down
* (0.64 mV on calp - caln a step, hold bench at tt), the smallest that the
* junctions and wiring allow, so the fine step is set by the calibration
* capacitors. Coarse nodes are about 120 fF and 60 fF on 0.84 um chains. At
* 90 and 45 fF the 200 updates left up to 0.98 mV of a 35 mV raw offset at
* ss_hot, where the steps shrink at the far balance, and at 130 and 65 fF the
* forced coarse updates at ff_cold ran out of the gain check's 8.5 mV range.
* Share switches are regular Vt at 0.5 um. In hold each node has one n and one
* p switch off with zero Vgs towards a precharged rail, the same on both nodes,
* so their leakage is common mode.
xtup calp enb_n up_p avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.08 pd=1.42 ps=0.38
xcup up_p vss up_p avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.08 as=0.153 pd=0.38 ps=0.73
xpup up_p idle_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.153 as=0.1218 pd=0.73 ps=1.42
xkup upc_p coarse_n up_p avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3066 as=0.2436 pd=0.73 ps=2.26
xccup upc_p vss upc_p avdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.3066 as=0.2436 pd=0.73 ps=2.26
xtdp calp ena dn_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.105 pd=1.42 ps=0.5
xcdp dn_p avdd dn_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 ad=0.105 as=0.153 pd=0.5 ps=0.73
xpdp dn_p idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.153 as=0.1218 pd=0.73 ps=1.42
xkdp dnc_p coarse dn_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3066 as=0.2436 pd=0.73 ps=2.26
xccdp dnc_p avdd dnc_p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 ad=0.3066 as=0.2436 pd=0.73 ps=2.26

* caln raised on outp, lowered on outn
xtun caln ena_n up_n avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.08 pd=1.42 ps=0.38
xcun up_n vss up_n avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.08 as=0.153 pd=0.38 ps=0.73
xpun up_n idle_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.153 as=0.1218 pd=0.73 ps=1.42
xkun upc_n coarse_n up_n avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3066 as=0.2436 pd=0.73 ps=2.26
xccun upc_n vss upc_n avdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.3066 as=0.2436 pd=0.73 ps=2.26
xtdn caln enb dn_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.105 pd=1.42 ps=0.5
xcdn dn_n avdd dn_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 ad=0.105 as=0.153 pd=0.5 ps=0.73
xpdn dn_n idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.153 as=0.1218 pd=0.73 ps=1.42
xkdn dnc_n coarse dn_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3066 as=0.2436 pd=0.73 ps=2.26
xccdn dnc_n avdd dnc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 ad=0.3066 as=0.2436 pd=0.73 ps=2.26

* Reset to vref
* Regular Vt at 0.18 um, which still conducts at ss_cold with only vref on its
* gate, where 0.5 um does not. Low Vt leaked calp down by 7.2 mV in 1 ms at
* ff_hot with its gate 0.31 V above calp. 66 um bring 22 pF from ground to
* within 0.22 mV of vref in eight cycles at ss_cold (pump alone). Each switch is
* drawn as four fingers around two shared drains, because the sidewalls of
* separate drains lifted both nodes by 23 mV in 1 ms at ff_hot.
xrp calp rst_n vref avdd sky130_fd_pr__pfet_01v8 w=66 l=0.18 ad=23.1 as=21.12 pd=68.8 ps=101.56
xrn caln rst_n vref avdd sky130_fd_pr__pfet_01v8 w=66 l=0.18 ad=23.1 as=21.12 pd=68.8 ps=101.56

* Calibration capacitors
* 2640 um2 of n-channel gate (22 pF) in two devices, since the models end at
* 100 um width. At 10 pF the fine step was 0.145 to 0.200 mV at the input,
* too coarse for the sign-sign loop's peak offset. The larger this node, the
* lower the pair's gain for a given step and the narrower the range of calp - caln it
* must cover, and with it the change of the step over that range, since each
* step moves calp - caln by (avdd -+ (calp - caln)) times the share ratio.
* The p-channel part keeps the nodes capacitive below about 0.5 V, where the
* n-channel part leaves inversion, as at start-up from ground.
xcpn1 vss calp vss vss sky130_fd_pr__nfet_01v8 w=66 l=20 ad=19.14 as=19.14 pd=132.58 ps=132.58
xcpn2 vss calp vss vss sky130_fd_pr__nfet_01v8 w=66 l=20 ad=19.14 as=19.14 pd=132.58 ps=132.58
xcpp avdd calp avdd avdd sky130_fd_pr__pfet_01v8 w=11 l=20 ad=3.19 as=3.19 pd=22.58 ps=22.58
xcnn1 vss caln vss vss sky130_fd_pr__nfet_01v8 w=66 l=20 ad=19.14 as=19.14 pd=132.58 ps=132.58
xcnn2 vss caln vss vss sky130_fd_pr__nfet_01v8 w=66 l=20 ad=19.14 as=19.14 pd=132.58 ps=132.58
xcnp avdd caln avdd avdd sky130_fd_pr__pfet_01v8 w=11 l=20 ad=3.19 as=3.19 pd=22.58 ps=22.58
.ends cal_pump
