* Binary MIM capacitor DAC, one side
.subckt cdac top bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 vref vss

* Split each capacitor into its vref and vss halves
* Each half is one instance standing for its units: m copies the unit and mult
* scales the mismatch draw by 1/sqrt(units). The first terminal (capm, the
* top metal) faces the sampling node because its own parasitic is the smaller.
* Units of 1.3 um give 4.2 fF, so kT/C on the cap-low array (3.35 pF) stays near
* 0.05 mV rms differential.
xbh8 top bh8 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=256 mult=256
xbl8 top bl8 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=256 mult=256
xbh7 top bh7 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=128 mult=128
xbl7 top bl7 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=128 mult=128
xbh6 top bh6 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=64 mult=64
xbl6 top bl6 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=64 mult=64
xbh5 top bh5 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=32 mult=32
xbl5 top bl5 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=32 mult=32
xbh4 top bh4 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=16 mult=16
xbl4 top bl4 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=16 mult=16
xbh3 top bh3 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=8 mult=8
xbl3 top bl3 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=8 mult=8
xbh2 top bh2 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
xbl2 top bl2 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 mult=4
xbh1 top bh1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=2 mult=2
xbl1 top bl1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=2 mult=2
xbh0 top bh0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1
xbl0 top bl0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1

* Add the two dummy units, one to each reference
xdh top vref sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1
xdl top vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 mult=1

* Wire loads (estimates)
* Top plate routing over the 32 x 32 array, about 80 um of met4 spine and straps
cwtop top vss 20f
* Bottom plates in met3 at about 0.06 fF a unit to substrate, routing included
cwbh8 bh8 vss 15.4f
cwbl8 bl8 vss 15.4f
cwbh7 bh7 vss 7.68f
cwbl7 bl7 vss 7.68f
cwbh6 bh6 vss 3.84f
cwbl6 bl6 vss 3.84f
cwbh5 bh5 vss 1.92f
cwbl5 bl5 vss 1.92f
cwbh4 bh4 vss 0.96f
cwbl4 bl4 vss 0.96f
cwbh3 bh3 vss 0.48f
cwbl3 bl3 vss 0.48f
cwbh2 bh2 vss 0.24f
cwbl2 bl2 vss 0.24f
cwbh1 bh1 vss 0.12f
cwbl1 bl1 vss 0.12f
cwbh0 bh0 vss 0.06f
cwbl0 bl0 vss 0.06f
.ends cdac
