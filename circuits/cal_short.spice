* Calibration short
.subckt cal_short top_p top_n short short_n avdd vss

* Join the plates
* Both plates sit near 0.9 V when the gate closes. The low-Vt NMOS carries the
* current there, 660 ohm for the pair at ss_cold.
xmn top_p short top_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The PMOS is kept narrow and 0.5 um long because in hold its gate sits only
* about 0.2 V above the higher plate. At 0.35 um and 24 um it leaked 130 nA at
* ff_hot, which bent the held difference into -72 dB of third harmonic.
xmp top_p short_n top_n avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cal_short
