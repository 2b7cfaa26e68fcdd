* Double-tail comparator
.subckt comparator inp inn calp caln clk outp outn avdd vss

* First stage tails
* 1 um at minimum length discharges fn and fp to vdd/2 in 1.1 ns at ss_hot
* with the integration capacitors below (noise bench)
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Sets the calibration pair's current
xtailc tailc clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Main pair
* 2.5 um2 per device. Its gate, about 31 fF while firing, is the largest part of
* the top-plate parasitic, which must stay within 100 fF a side (top_load bench:
* 95.5 fF at tt, 98.5 fF at ss_hot with the wire estimates). The cost is
* offset: the raw offset sigma over the hold bench's 10 samples on the
* extracted core is 4.98 to 5.11 mV (A) and 6.06 to 6.46 mV (B) by corner (CI
* run of 2026-12-24 15:34 UTC, each offset read to 0.1 mV), above the plan's
* 5 mV and within the 7 mV that the calibration's reach is sized for.
xm1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Calibration pair
* Narrow and long, so that its gain is only 0.085 to 0.13 mV of offset per mV
* of calp - caln (extracted hold bench, every corner, +-22 mV injected) and
* the pump's fine step of 0.64 mV on calp - caln comes to about 0.08 mV at the
* input at tt (hold bench). Regular Vt spreads the step less over the corners
* than low Vt did, 1.6 against 1.9 times from ss_hot to ff_cold.
xc1 fn calp tailc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2 fp caln tailc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Integration capacitors
* About 60 fF each while fn and fp are above threshold. They set the
* integration time (1.08 ns at ss_hot) and with it the input-referred noise
* (0.30 mV at ss_hot, noise bench on the extracted core) and the share of
* the latch's offset. On the hold bench's residual ramp, within 2 mV of the
* threshold, the output rises within 2.4 ns of the clock at ss_cold, inside
* the 4 ns budget.
xcap1 vss fn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap2 vss fp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* First stage precharge, back at avdd within 0.1 ns of reset
xr1 fn clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 fp clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Latch tail
xip clkb clk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlt lt clkb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled latch
* 2 um devices keep the latch's own offset, divided by the first stage gain,
* below 1 mV at the input
xlp1 outp outn lt avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 outn outp lt avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* First stage into the latch
* These also reset the outputs low. At 1 um their mismatch alone gave 7 mV of
* offset sigma, so they are 6 um wide
xi1 outp fn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2 outn fp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends comparator
