* Calibration charge pump
.subckt cal_pump outp outn pump coarse rst_n calp caln vref avdd vss

* Delayed pump
* Long inverters delay pump by about 0.3 ns. The share switches need pump and
* its delayed copy, the precharge switches need both low, so the two never
* conduct together at either edge of pump
xd1p pump_1 pump avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1n pump_1 pump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p pump_d pump_1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n pump_d pump_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Idle while pump and pump_d are low
xi1p idle_1 pump avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2p idle pump_d idle_1 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n idle pump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n idle pump_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p idle_n idle avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3n idle_n idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable a on outp
xa1p ena_n outp avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2p ena_n pump_d avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3p ena_n pump avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1n ena_n outp ena_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2n ena_1 pump_d ena_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa3n ena_2 pump vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4p ena ena_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4n ena ena_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable b on outn
xb1p enb_n outn avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p enb_n pump_d avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3p enb_n pump avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n enb_n outn enb_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2n enb_1 pump_d enb_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb3n enb_2 pump vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4p enb enb_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4n enb enb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Coarse select
xkp coarse_n coarse avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkn coarse_n coarse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* calp raised on outn, lowered on outp
* The fine capacitor is the smallest MOS capacitor. With the junctions of its
* three switches it moves calp - caln by 0.54 mV a step at tt (0.48 to 0.56 mV
* over the corners). The coarse capacitor adds 2 mV.
xpup up_p idle_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcup vss up_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkup upc_p coarse_n up_p avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccup vss upc_p vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* Share switches are regular Vt at 0.5 um. In hold each node has one n and one
* p switch off with zero Vgs towards a precharged rail, the same on both nodes,
* so their leakage is common mode.
xtup calp enb_n up_p avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp dn_p idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdp avdd dn_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkdp dnc_p coarse dn_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccdp avdd dnc_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtdp calp ena dn_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* caln raised on outp, lowered on outn
xpun up_n idle_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcun vss up_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkun upc_n coarse_n up_n avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccun vss upc_n vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtun caln ena_n up_n avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdn dn_n idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdn avdd dn_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkdn dnc_n coarse dn_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccdn avdd dnc_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xtdn caln enb dn_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reset to vref
* Low-Vt p switches charge 5 pF from ground to vref well within eight cycles.
* Once rst_n is high their gates sit 0.5 V or more above both terminals.
xrp calp rst_n vref avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn caln rst_n vref avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Calibration capacitors
* 600 um2 of n-channel gate (5 pF) sets the step against the smallest pump
* capacitor. The p-channel part keeps the nodes capacitive below about 0.5 V,
* where the n-channel part leaves inversion, as at start-up from ground.
xcpn vss calp vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcpp avdd calp avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcnn vss caln vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcnp avdd caln avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends cal_pump
