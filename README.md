# SCOLA

SCOLA is a 10-bit, 5 MS/s differential SAR ADC hard block on SKY130 for automotive and industrial
sensor interfaces. Bootstrapped switches sample the input on the top plates of two binary MIM
capacitor arrays. Two double-tail comparators take the ten bit decisions in turn, and each cancels
its own offset in the background: in the last cycle of every second conversion the top plates are
shorted, the comparator decides on zero input, and a charge pump moves a second input pair against
that decision. That pair is regular Vt at 0.84/0.8 um beside the low-Vt 5/0.5 um main pair, about
a quarter of its gate area and far weaker (Design review, Change to the calibration pair and
pump). No trim is needed at test. A synchronous SystemVerilog controller runs the 13-cycle
conversion from a 65 MHz bit clock.

An input at or beyond full scale saturates the conversion at code 0 or 1023, and then the top
plates can be left too far apart for the short to settle before the calibrating firing. The
controller therefore moves no pump after a conversion at code 0 or 1023. The comparator still fires
on the shorted plates and its decision is dropped, and the skipped update does not count toward
the 80 coarse updates after reset (Design review, R5-1). While the input stays over range, each
comparator's calibration holds, and its offset drifts with the leakage of the calibration nodes
until the input returns. That drift is small near the balance of a small offset, but at ff_hot a
comparator calibrated against a 35 mV raw offset can drift 0.33 to 0.94 mV in 1 ms, which stands
in the open items (Design review, R6-2). After the input returns, each update moves the offset by
one fine step of 0.10 to 0.18 mV, one update every 400 ns.

## Block diagram

```
vin_p -> [bootstrap_switch] -> top_p -+- [cdac P] <- [dac_driver P] <-+
                                      |                               |
                           [cal_short]+--> [cmp_core] -> cmp_a, cmp_b -> [sar_logic] -> data[9:0], valid
                                      |     comparator A + pump A     |
vin_n -> [bootstrap_switch] -> top_n -+-    comparator B + pump B     |
                                      +- [cdac N] <- [dac_driver N] <-+
[clock_driver] buffers sample, short, clk_a, clk_b, pump_a, pump_b, coarse from sar_logic
```

| Block | Source |
|---|---|
| bootstrap_switch | circuits/bootstrap_switch.spice |
| cdac | circuits/cdac.spice |
| dac_driver | circuits/dac_driver.spice |
| comparator | circuits/comparator.spice |
| cal_pump | circuits/cal_pump.spice |
| cmp_core | circuits/cmp_core.spice (both comparators and pumps, the drawn block) |
| cal_short | circuits/cal_short.spice |
| clock_driver | circuits/clock_driver.spice |
| scola_analog | circuits/scola_analog.spice (every analog block wired together) |
| sar_logic | rtl/sar_logic.sv, with rtl/sar_logic_cosim.sv for ngspice's d_cosim |

## Pins

| Pin | Direction | Function |
|---|---|---|
| avdd, dvdd | supply | 1.71 to 1.89 V; dvdd feeds the controller and its clock drivers |
| vss | ground | common ground |
| vref | input | 1.2 V DAC reference |
| vin_p, vin_n | analog input | 2.4 Vpp differential full scale, 0.9 V common mode |
| clk | input | 65 MHz bit clock, 50% duty |
| rst_n | input | active-low reset, asserted asynchronously, released on clk |
| data[9:0] | output | offset-binary code, 512 at zero input |
| valid | output | high for one cycle at the end of every conversion, when data is loaded |

## Layout

![Comparator core](doc/cmp_core_layout.png)

The comparator core is the one drawn block. `tools/draw_cmp_core.py` draws it with gdstk from the
device sizes of its three netlists (`make layout` writes `build/layout/cmp_core.gds`, which is never
committed), and `make layout-png` draws the picture above. The core measures 77.70 by 311.52 um,
24205 um2 (`cmp_core.area_um2`, from `signoff run signoff/cmp_core.toml` in the CI run of
2026-12-24 at 06:50 UTC, commit 8b89093). Comparator B is the mirror image of A about the horizontal axis, and each
comparator is symmetric about its own vertical axis, so both see the same gradients and the same
wiring.

Each input row holds the main pair and the calibration pair of one comparator, split into two
fingers a device and placed common-centroid about the comparator's axis:

| Pair | Finger | Fingers, left to right | Dummies |
|---|---|---|---|
| main (xm1, xm2) | low-Vt, 2.5/0.5 um | m1 m2 \| m2 m1 | one of the same size at each end |
| calibration (xc1, xc2) | regular-Vt, 0.42/0.8 um | c2 c1 \| c1 c2, outside the main pair | one of the same size at each end |

The full row is `D c2 c1 D D m1 m2 | m2 m1 D D c1 c2 D`, where D is a dummy of the size of its
neighbours with every terminal on vss. The two pairs nest in opposite order, and the two fingers of
a pair on each side face each other with their drains, so that fn and fp each join one inner and
one outer pair of fingers and see the same neighbours. The outer dummies carry the row's p-taps,
which keeps every n-diffusion within the 15 um of LU.2.

The top plates cross the axis without running beside each other. top_p, on the outer gates, has
the axis track to itself, and top_n joins its two inner gates along the row and crosses the axis
on one met2 line, which both comparators share. The extracted wiring is 2.80 fF on top_p and
2.31 fF on top_n. The top_load bench measures both plates, and top_p is the heavier (Results).

The calibration nodes run between their 10 pF capacitors, the pump and the input row on a met5
spine over a grounded met4 shield, which covers every pump, clock and logic track the spine
crosses. In the extraction of the run above, all pump, clock and logic nets together couple
1.8 fF to calp_a, 0.6 fF of it from the gate lines of its own share switches, where the earlier
unshielded met4 spine had 4.6 fF (commit 9ccdb0b). The shield stops where the pump's branch
tracks end, so that each switched pump node keeps about 2.0 to 2.7 fF of wiring, which the pump
netlist counts in its node capacitances. The 10 pF capacitors lie at both ends, side by side and
alike for each comparator, and take most of the area.

`signoff/cmp_core.toml` holds the drawn core alone: DRC in KLayout and Magic, LVS in Netgen, the
extraction, its decision time for a 0.5 LSB input (at most 4 ns at every corner, from the timing
budget of the architecture, 3.80 ns at ss_cold in that run) and one planted layout fault, an
lvt device drawn without its lvtn layer, which LVS must catch. Every bench of `signoff/scola.toml`
that includes the core simulates its extracted layout.

## Model

`scola/model.py` converts a sequence of differential input levels the way the transistors and
the controller do, and the `model` bench runs it at each corner with parameters from its own
short block runs. It covers top-plate sampling with kT/C noise and the sampler's distortion, the
attenuation Carray/(Carray + Cp) of every DAC step, the binary array with MIM unit mismatch,
comparators A and B taking the decisions in turn with their own offset and noise, and each
comparator's sign-sign loop: one update on the shorted plates in every second conversion, a step
against its decision, coarse for its first 80 updates after reset and fine after, droop between
updates, and no update after a code of 0 or 1023, which does not count toward the 80. Each update
also moves the common mode of the calibration nodes, and the calibration gain follows that common
mode. Every random draw comes from a fixed seed.

`convert(parameters, levels)` returns, for each conversion, the code, whether X was A, whether a
pump moved and whether its step was coarse, the calibrating decision, and the offsets of A and B
before the conversion. `Parameters.ideal()` gives a converter with no noise, mismatch or
distortion, attenuation 1 and the offsets and steps that you pass, and `linearity()` gives DNL
and INL from a slow ramp. Each bench run leaves `model.json` in its run folder, with the
parameters, the figures and the codes of the spectrum record.

The bench takes every parameter from five short runs at its own corner, written and simulated
through the cells that signoff supplies:

| Run | Circuit | Parameters |
|---|---|---|
| comparator | core held at the decision point as in the noise bench, .noise, op and ac | noise of A and B, offset at the held point, calibration gain (calibration pair over main pair transconductance) from 0.9 to 1.5 V of common mode |
| top_plate | one array side with its switches, short, core in reset and clock driver, ac | attenuation, top-plate load for kT/C |
| pump | core from its reset level, 6 coarse and 6 fine updates of each comparator, 14-cycle hold | steps referred to the input by the gain, share fractions that move the common mode, droop |
| sampler | both switches, arrays, drivers and core, one warm-up and seven samples at 3/7 of the sample rate | second and third harmonic, taken as a polynomial |
| units | 200 single MIM units with mismatch on, ac | unit spread |

The figures are the SNDR, ENOB and SFDR of the last of three 4096-sample records of a -1 dBFS
tone at 1755/4096 of the sample rate, and `steady_offset_mv`, the rms of each comparator's offset
before each update over the second half of 10240 updates, one every 400 ns, with its noise, the
larger of A and B. That run converts a -20 dBFS tone, so that no conversion saturates. The runs
below are `signoff sim signoff/scola.toml model --corner C --samples 0 -j 1` at commit 153a81f,
one after another on 2026-12-24, timed with `/usr/bin/time` on a machine shared with other
runs. The same runs at commit 22823c0 a few minutes earlier, with the same parameters, took 33.3
to 44.0 s each.

| Corner | Start (UTC) | sndr_db | enob | sfdr_db | steady_offset_mv | User CPU |
|---|---|---|---|---|---|---|
| tt | 17:36:18 | 60.19 | 9.71 | 82.8 | 0.182 | 47.2 s |
| ss_hot | 17:37:06 | 60.11 | 9.69 | 83.6 | 0.175 | 41.8 s |
| ss_cold | 17:37:49 | 60.48 | 9.75 | 83.1 | 0.160 | 46.8 s |
| ff_cold | 17:38:38 | 60.35 | 9.73 | 82.2 | 0.195 | 51.8 s |
| ff_hot | 17:39:30 | 59.96 | 9.67 | 83.3 | 0.179 | 44.1 s |

| Corner | Attenuation | Noise (mV rms) | Coarse and fine step (mV) | Calibration common mode (V) |
|---|---|---|---|---|
| tt | 0.98128 | 0.240 | 0.684 and 0.171 | 1.200 to 1.227 |
| ss_hot | 0.98442 | 0.293 | 0.553 and 0.148 | 1.171 to 1.200 |
| ss_cold | 0.98477 | 0.199 | 0.580 and 0.163 | 1.192 to 1.209 |
| ff_cold | 0.97687 | 0.203 | 0.835 and 0.200 | 1.200 to 1.282 |
| ff_hot | 0.97628 | 0.308 | 0.614 and 0.145 | 1.172 to 1.200 |

The fine step is the pump's own, so the SNDR and the steady-state offset above include it at
every corner, 0.145 to 0.200 mV against the calibration budget's 0.10 to 0.12 mV. At tt the
model's fine step is 0.171 mV for both comparators, against 0.157 mV (A) and 0.162 mV (B) from
the hold bench at the calibrated point (hold at tt, nominal sample, 2026-12-24 17:11 UTC, commit
a1899da), 6 to 9 % higher. The model's gain comes from small-signal transconductances at the
held point, 0.135 at tt, where the hold bench measures 0.123 and 0.127 from the forced updates.
The held point also reads no offset on the symmetric extracted core, where the hold bench's raw
search finds 0.77 mV, so the model starts each loop from 0 mV. Every model run is started from
reset, and an offset of a few millivolts is gone within the 80 coarse updates.

The converter bench converts its own levels in the model as well. It runs its own top-plate run
and a gain run (about 3 s of CPU at tt), refers the steps of its calibration pre-run to the input
and converts the two warm-up levels and the eight DC levels from reset with an otherwise ideal
model. The calibrated offsets stand at zero, because the pre-run's 100 updates leave each
comparator within about one fine step of balance, and reading them would take a threshold search
on the core. At tt (2026-12-24, 17:25 to 17:30 UTC, commit bc2088d, 310.6 s of user CPU in all)
the model gave codes 33, 170, 307, 443, 580, 717, 853 and 990 against the transistors' 33, 170,
306, 443, 580, 717, 853 and 989, so `model_agreement_lsb` is 1, at the row's limit. The other
corners of the converter bench have not been run with the model.

The planted fault `tests/faults/cdac_top_wire_unit.patch` types the cdac's top-plate wire load as
20p in place of 20f. The model bench then reads an attenuation of 0.1767, 10729 of the 12288
conversions of the -1 dBFS tone saturate, and `sndr_db` falls to 8.40 dB at tt against 60.19 dB
on the clean copy (`signoff sim ... model --corner tt` on a patched copy of commit 22823c0,
2026-12-24 17:31:57 UTC, 36.3 s of user CPU). Its `[[fault]]` entry reruns row `sndr` at every
corner.

## Results

Every figure below comes from the whole `signoff run` of both configurations in `.ci/run` on a
fresh clone of commit 5f81fe8, started on 2026-12-24 at 15:34 UTC. The converter's benches
simulate the extracted comparator core and the schematics of the other blocks. The run's table
is left in `build/signoff/scola/spec/table.md`, and `make check` prints it. Its verdict was
SIGNOFF OPEN, with only the items of `signoff/pending` failing.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| convert_tt, code error of eight DC levels | at most 2 LSB | 0.679 LSB | tt | extracted core, other blocks schematic |
| convert, the same at every corner | at most 2 LSB | 0.679 LSB | tt | extracted core, other blocks schematic |
| gain_error (reported) | none | 1.554 to 2.388 % | every corner | extracted core, other blocks schematic |
| saturated_updates, pump pulses after code 0 or 1023 | at most 0 | 0 | every corner | extracted core, other blocks schematic |
| residual_offset, 10 samples | at most 0.5 mV | 0.271 mV | ss_hot, sample 10 | extracted core |
| offset_difference, 10 samples | at most 0.7 mV | 0.250 mV | tt, sample 3 | extracted core |
| offset_difference_stretch | at most 0.4 mV | 0.250 mV (stretch) | tt, sample 3 | extracted core |
| offset_before_cal (reported) | none | 1.72 to 12.06 mV | every corner | extracted core |
| raw_offset_sigma_a and _b, 10 samples | at most 7 mV | 5.11 mV (A) and 6.46 mV (B) | ss_cold | extracted core |
| raw_resolution, bracket of each raw offset | at most 1 mV | 0.097 mV | ff_cold, sample 10 | extracted core |
| cal_inject_pos and cal_inject_neg, +-22 mV | at most 0.5 mV | 0.146 and 0.146 mV | ss_hot and ss_cold | extracted core |
| cal_droop | at most 0.025 mV | 0.0001 mV | ff_hot, sample 9 | extracted core |
| cal_reach, estimated from the steps | at least 35 mV | 53.5 mV | ss_hot, sample 5 | extracted core |
| comparator_noise, from .noise | at most 0.6 mV | 0.293 mV | ss_hot | extracted core |
| decision_time, 0.5 LSB input | at most 4 ns | 3.80 ns | ss_cold | extracted core (cmp_core.toml) |
| top_parasitic, the heavier plate | at most 100 fF | 99.12 fF (top_p) | ss_hot | extracted core, other blocks schematic |
| sampler_sfdr | at least 68 dB | 91.89 dB | ff_hot | schematic, real DAC drivers |
| sampler_stress | at most 1.95 V | 1.929 V | ff_cold | schematic, real DAC drivers |
| switch_ron | at most 100 ohm | 80.1 ohm | ss_hot | schematic |
| dac_settle | at most 4 ns | 3.60 ns | ss_cold | schematic |
| short_ron | at most 900 ohm | 500 ohm | ss_cold | schematic |
| short_residue, firings that reach a pump | at most 0.05 mV | 0.023 mV | ss_cold | extracted core, other blocks schematic |
| short_kick, firings that reach a pump | at most 0.2 mV | 0.191 mV | ss_cold | extracted core, other blocks schematic |
| loop_updates and loop_progress | 0 and at most 50 % | 0 and 39.9 % | ss_cold | extracted core, other blocks schematic |
| power | at most 600 uW | 226.7 uW | tt | transistors, synthesised controller as kit cells |
| logic_bench and logic_reset | 0 and 0 | 0 and 0 | | Verilator and Icarus |
| sndr, model_steady_state, model_agreement | | not in this run | | see Model for the bench runs |
| logic_setup_slack, logic_hold_slack, logic_routing | | not measured | | the controller is not routed |

The raw offsets are found by a successive-approximation search of the hold bench's input, driven
by each comparator's own decisions. Each is read to its bracket, the gap between the largest input
that decided low and the smallest that decided high, 0.008 to 0.097 mV in the run above. The
residual offset is still read on the residual ramp's grid of 0.042 mV. Its worst value was
0.188 mV (tt, sample 2) in the CI run before the raw search, and is 0.271 mV (ss_hot, sample 10)
now. The search changes only the input of the 40 cycles before the updates, but a sign-sign loop
ends within one fine step of its balance on either side, so a small change before the updates can
move a residual by up to a step. That is the likely cause, which was not traced further.

The calibration reaches five times the 7 mV raw offset sigma at every corner: `make reach` (hold
with +-35 mV injected, 2026-12-24 07:48 to 08:01 UTC, the design of commit 8b89093) cancelled
every case to residuals of 0.021 to 0.188 mV. The fine step of the pump, 0.102 to 0.182 mV at the
input with +-22 mV injected in the CI run above, stays in the open items until the model shows its
effect.

### CPU time

Each `signoff run` is timed by `make check` and runs as many benches at a time as the machine has
cores. In the CI run above, on eight cores, `signoff/cmp_core.toml` used 76 s of user CPU, and
`signoff/scola.toml` 13055 s of user and 73 s of system CPU (1966 s wall), 218.9 minutes of user
CPU in all against the 170 minutes that a 2-core CI machine allows. The open items hold the
excess. The runs of each bench, summed from their run folders' file times:

| Bench | Runs | Seconds |
|---|---|---|
| hold | 60 | 9109 |
| convert | 5 | 1649 |
| sampler | 5 | 860 |
| loop | 2 | 858 |
| sampler_stress | 5 | 327 |
| power | 1 | 174 |
| switch_ron, driver_settle, short, top_load, logic, noise, cdac_units | 25 | 168 |
| core_decision (cmp_core.toml) | 5 | 61 |

The best figure, 180.2 minutes, came from an earlier session's CI run at four runs at a time
(commit 066727d). The two do not compare, because the same benches run slower on this session's
machine, even one at a time. The loop bench at tt used 404 s of user CPU alone here (2026-12-24
16:17 UTC), against
437 s in the CI run above and about 322 s a run in the run of commit 066727d. Eight runs at a
time cost each run about 8 % (loop) to 20 % (convert) more CPU than one run alone here. The
changes since commit 3ca6d01 were timed on this machine bench by bench. The convert bench at tt
used 262.5 s alone at commit 3ca6d01 and 289.7 s at commit 5f81fe8 (16:12 and 16:23 UTC), 27 s more for
the second warm-up conversion, about 136 s over the five corners or 1 % of the run. The raw search
left the hold runs' time as it was (three pairs of runs at tt and ss_cold, -6 % to +1 %).

The hold runs take about 150 s each here. Their 400 update cycles hold four fifths of the solver's
points, because every pump pulse needs about 40 steps of its own (Design failures, Hold on the
extracted core over the CI time budget).

## Getting started

Two commands do all the set-up on a fresh machine with the tools below on the path:

```
make convert   # builds the controller for d_cosim and converts the eight DC levels at tt, printing the codes
make check     # builds everything, runs the tests, runs signoff on each configuration in signoff/ and prints the open items
```

`make tables` writes the gm/ID and inverter delay tables that the device sizes were read from
(build/tables). `make logic-test` runs the controller test in Verilator. `make layout` draws the
comparator core. `make bench BENCH=hold CORNER=tt` builds what the benches need (the controller
and the core's layout) and runs one bench at one corner, with the nominal sample alone unless you
add `SAMPLES=10`. Its log and figures are left in build/bench/BENCH/CORNER. Add
`CONFIG=signoff/cmp_core.toml` for the core's own bench, core_decision. `make check` runs as many
benches at a time as the machine has cores and prints the user and system CPU time of each
`signoff run`.

`make flow` places and routes the controller with the kit's stock OpenROAD flow scripts (under
`$FLOW_HOME`, with OpenROAD on the path) on sky130hd at 65 MHz, timed and repaired at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 % derate, and writes everything
under build/flow. The flow bench runs it and prints the worst setup and hold slack and the
violations left by detailed routing. `make flow-delays` then writes flow/delays.toml, the routed
clock-to-output delays at tt, ss and ff that the convert and loop decks give the controller's
outputs. The slow Liberty is at 1.60 V and 100 C, so its slack is pessimistic in supply and
optimistic in temperature against the analog corners' 1.71 V and 125 C.

Four longer runs stay out of CI, and their results are written down. `make crossings` runs each
block's shortest bench at the corners that the specification's ranges allow beyond the five
locked ones and writes the generated Corner crossings document. `make hold-network` runs the hold
bench at tt and ss_cold on the converter's own top-plate network against its 50 ohm sources.
`make reach` runs the hold bench at the five corners with 35 mV injected either way, five times
the 7 mV raw offset sigma, which the calibration must cancel within its 200 updates (Design
review, R4-1). `make switching-stress` runs the sampler deck at ff_cold with every clock driver
input on 100 ps edges, as the converter drives them, and prints the largest terminal voltage of
any 1.8 V device. Its result stands in the open items (Design failures, Switching transients over
1.95 V in the core).

## Tools

The project needs ngspice 45 with d_cosim, Verilator, Yosys with read_slang, Icarus Verilog,
Python 3 with numpy, pytest and gdstk (requirements.txt), Magic, Netgen and KLayout, GNU make and
g++, and the sky130A PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off tool that judges
every row of the specification and the project's own rows in `signoff/scola.toml` and
`signoff/cmp_core.toml`. The last line of `signoff run` gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason.

## Documents

The documents in doc/ are:

| Document | Contents |
|---|---|
| Design review | faults found in the plan, their fixes and the runs that cover them |
| Design failures | design failures met on the way, with cause and fix |
| Corner crossings | block benches at the crossings beyond the locked corners (generated) |

The open items, every row, cell and fault not yet met or built, stand in `signoff/pending`, which
`make check` prints.
