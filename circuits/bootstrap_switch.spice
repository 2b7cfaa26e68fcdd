* Bootstrapped sampling switch
.subckt bootstrap_switch vin top sample sample_n avdd vss

* Pass the input to the top plate
* Ron at most 80 ohm over 0.3 to 1.5 V at ss_hot
xmsw top g vin vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Store the boost
* 520 fF keeps about 88% of avdd across the gate against the load of g and ctop
xcboot ctop cbot sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1

* Lift the bottom plate to the input
* Thick oxide, because cbot floats and is dragged about 0.35 V below ground while
* g charges at the start of track. The lag of cbot behind vin (0.8 ns) only adds
* a few millivolts to the boost.
xmin cbot g vin vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Charge the top plate and connect it to the gate
* ctop reaches vin + avdd (3.6 V with 0.2 V overrange at 1.89 V), so every device
* that can see it across two terminals is thick oxide
xmchg avdd g ctop ctop sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xmtop is kept weak so that it drains little of ctop while g is pulled down
xmtop g x ctop ctop sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxup x g ctop ctop sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull the gate of xmtop onto the bottom plate
* x goes to cbot rather than to vss, so that no current runs from vin to ground
* while the switch is on. Above about 1 V of vin, x is left floating a threshold
* below sample, which still holds xmtop on.
xmxdn x sample cbot vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pull the gate down
* The cascode keeps the edge of sample_n off g, which would otherwise be kicked
* below ground at turn-on. It also holds gm a threshold below avdd, so that the
* thin-oxide pull-down never sees the boosted gate.
xmgcas g avdd gm vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgdn gm sample_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reset the bottom plate
* Runs only once g is low (gn high), so that it cannot pull on vin through xmin
* at the sampling edge. Both are thick oxide, xmben for the same reason as xmin
* and xmbdn because g kicks gn above avdd.
xmben cbot sample_n bm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbdn bm gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Invert the gate
xmgnp gn g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgnn gn g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads (estimates)
cwg g vss 3f
cwctop ctop vss 3f
.ends bootstrap_switch
