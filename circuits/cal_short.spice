* Calibration short
.subckt cal_short top_p top_n short short_n avdd vss

* Join the plates
* Both plates sit near 0.9 V when the gate closes, so the low-Vt NMOS carries
* the current. 28 um lets the conversion's last residue of about 1 LSB settle
* within the half cycle before the calibrating firing at ss_cold (500 ohm),
* where 24 um left up to 0.050 mV of it on the extracted core. The DAC drivers
* add about 0.6 ns to the settling.
xmn top_p short top_n vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
* The PMOS is kept narrow and 0.5 um long because in hold its gate sits only
* about 0.2 V above the higher plate. At 0.35 um and 24 um it leaked 130 nA at
* ff_hot, which bent the held difference into -72 dB of third harmonic. At
* 0.9 V it carries a few percent of the current, so 2 um hands the top plates
* back most of the junction that the wider NMOS added (98.3 fF at ss_hot).
xmp top_p short_n top_n avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cal_short
