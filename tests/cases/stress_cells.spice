* Stress test cells
.subckt pair vin top gate avdd vss
* thin-oxide pass device
xthin top gate vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* thick-oxide device that the reduction must leave out
xthick inner gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap inner vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
.ends pair

.subckt stage in out gate avdd vss
xp in out gate avdd vss pair
rload out vss 10k
.ends stage
