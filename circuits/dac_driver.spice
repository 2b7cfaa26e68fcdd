* DAC bottom-plate driver

* One half-capacitor driver: a dvdd predriver, then a vref second stage and
* the vref output stage.
* Output widths follow the half's unit count so that every half settles with the
* same time constant (0.58 ns at ss_hot on the cap-high array, from the settling budget).
.subckt dac_driver_slice in out vref dvdd vss wn=0.42 wp=0.42 wn2=0.42 wp2=0.84
* predriver, minimum load on the controller
xp1 mid1 in dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 mid1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* second stage, sized per half for about 100 ps into the output gates
* It runs from vref, not dvdd. A bottom plate is kicked about 0.2 V below ground
* when tracking starts, and output gates at dvdd then saw 2.0 V from gate to
* drain. Its pull-up is 1.5 times wider because it has only vref as gate drive.
xp2 mid2 mid1 vref vref sky130_fd_pr__pfet_01v8 w={1.5*wp2} l=0.15 ad={0.435*wp2} as={0.435*wp2} pd={3*wp2+0.58} ps={3*wp2+0.58}
xn2 mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*wn2+0.58} ps={2*wn2+0.58}
* output stage from vref; PMOS at 7.6 kohm um (ss_hot, triode).
* The PMOS is 1.5 times that width, for ss_cold, where its 1.2 V of gate drive is
* weakest. The NMOS has the same 1.2 V of gate drive and is 2.5 times the width it
* needed from dvdd, which keeps its resistance and with it the plate kick.
xp3 out mid2 vref vref sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn3 out mid2 vss vss sky130_fd_pr__nfet_01v8 w={2.5*wn} l=0.15 ad={0.725*wn} as={0.725*wn} pd={5*wn+0.58} ps={5*wn+0.58}
.ends dac_driver_slice

.subckt dac_driver dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
+ bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 vref dvdd vss

* halves of 256 units: about 1.1 pF effective at cap high, 300 ohm each way
xh8 dh8 bh8 vref dvdd vss dac_driver_slice wn=4.5 wp=39 wn2=2 wp2=4.5
xl8 dl8 bl8 vref dvdd vss dac_driver_slice wn=4.5 wp=39 wn2=2 wp2=4.5
* 128 units
xh7 dh7 bh7 vref dvdd vss dac_driver_slice wn=2.25 wp=19.5 wn2=1.1 wp2=2.2
xl7 dl7 bl7 vref dvdd vss dac_driver_slice wn=2.25 wp=19.5 wn2=1.1 wp2=2.2
* 64 units
xh6 dh6 bh6 vref dvdd vss dac_driver_slice wn=1.2 wp=9.75 wn2=0.55 wp2=1.1
xl6 dl6 bl6 vref dvdd vss dac_driver_slice wn=1.2 wp=9.75 wn2=0.55 wp2=1.1
* 32 units
xh5 dh5 bh5 vref dvdd vss dac_driver_slice wn=0.6 wp=5
xl5 dl5 bl5 vref dvdd vss dac_driver_slice wn=0.6 wp=5
* 16 units
xh4 dh4 bh4 vref dvdd vss dac_driver_slice wn=0.42 wp=2.5
xl4 dl4 bl4 vref dvdd vss dac_driver_slice wn=0.42 wp=2.5
* 8 units
xh3 dh3 bh3 vref dvdd vss dac_driver_slice wn=0.42 wp=1.26
xl3 dl3 bl3 vref dvdd vss dac_driver_slice wn=0.42 wp=1.26
* 4, 2 and 1 units at minimum size
xh2 dh2 bh2 vref dvdd vss dac_driver_slice
xl2 dl2 bl2 vref dvdd vss dac_driver_slice
xh1 dh1 bh1 vref dvdd vss dac_driver_slice
xl1 dl1 bl1 vref dvdd vss dac_driver_slice
xh0 dh0 bh0 vref dvdd vss dac_driver_slice
xl0 dl0 bl0 vref dvdd vss dac_driver_slice

* bottom-plate routing to the array, estimate 15 fF a net (100 um of met2)
cwh8 bh8 vss 15f
cwl8 bl8 vss 15f
cwh7 bh7 vss 15f
cwl7 bl7 vss 15f
cwh6 bh6 vss 15f
cwl6 bl6 vss 15f
cwh5 bh5 vss 15f
cwl5 bl5 vss 15f
cwh4 bh4 vss 15f
cwl4 bl4 vss 15f
cwh3 bh3 vss 15f
cwl3 bl3 vss 15f
cwh2 bh2 vss 15f
cwl2 bl2 vss 15f
cwh1 bh1 vss 15f
cwl1 bl1 vss 15f
cwh0 bh0 vss 15f
cwl0 bl0 vss 15f

* reference decoupling, about 10 pF of thin-oxide gate at 8.3 fF/um2
xdec0 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec4 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec5 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec6 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec7 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec8 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec9 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec10 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdec11 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends dac_driver
