* Calibration short
.subckt cal_short top_p top_n short short_n avdd vss

* Join the plates
* Both plates sit near 0.9 V when the gate closes, so the low-Vt NMOS carries
* the current. 24 um lets the conversion's last residue of about 1 LSB settle
* within the half cycle before the calibrating firing at ss_cold, where 20 um
* left 0.056 mV of it. The DAC drivers add about 0.6 ns to the settling.
xmn top_p short top_n vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* The PMOS is kept narrow and 0.5 um long because in hold its gate sits only
* about 0.2 V above the higher plate. At 0.35 um and 24 um it leaked 130 nA at
* ff_hot, which bent the held difference into -72 dB of third harmonic. At
* 0.9 V it carries a few percent of the current, so 4 um hands the top plates
* back most of the junction that the wider NMOS added.
xmp top_p short_n top_n avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cal_short
