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
comparator's offset drifts with the leakage of its calibration nodes. A comparator with nominal
devices balanced against a 35 mV raw offset drifts at most 0.026 mV in 1 ms at the five corners
(drift bench, 2026-12-24 23:30 UTC, commit 731aa84), against 0.78 mV at ff_hot with the earlier
low-Vt reset switches (Design review, R6-2). With device mismatch its two calibration nodes leak
unequally, and at ff_hot the drift in 1 ms exceeds the 0.1 mV of row overrange_drift. The drift
grows faster than the time: at ff_hot the same deck read 0.088 mV after 10 ms, 1.1 mV after 100 ms
and 25 mV after 1 s (2026-12-25 00:12 UTC, commit 9e4c996). After the input returns, each update
moves the offset back by one fine step, one update every 400 ns. The hold bench on the extracted
core reads that step as 0.05 to 0.10 mV near balance and about 0.03 mV at the balance of a 35 mV
raw offset, so for nominal devices 100 ms of over-range is recovered in about 12 us and 1 s in
about 0.3 ms (Design review, R8-2).

The calibrating firing on the shorted plates is where one comparator's clock rises as the other's
falls, and each edge kicks the top plates. The clock driver gates each comparator clock low by the
other comparator's controller input, so the two edges reach the core about 30 ps apart at every
corner for the routed controller's rise-to-fall skews of 9 to 81 ps, and their kicks cancel. The
lag holds for skews up to about 100 ps, and the controller's own edges must stay within that
(Design failures, Comparator clocks gated by each other; Design review, R8-5). The kick left grows
toward the ends of the range. The convert bench's eight levels span +-1.16 V, codes 5 to 9 from
either end, where row short_kick reads at most 0.187 mV at ss_cold (extracted core, CI run of
2026-12-25 04:51 UTC at commit a10f959). At codes 1 and 2 the kick alone reads about 0.188 mV
there, and with the short's residue at its worst place within the LSB the calibrating bias is
estimated at about 0.22 mV, over the row's 0.2 mV (extracted core, converter decks with levels near
both ends at ss_cold, 2026-12-25 02:21 to 02:34 UTC and 02:45 to 03:01 UTC). That stays an open
item (`short_kick_full_scale`, Design review R6-1 and R9-1).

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
| vin_p, vin_n | analog input | 2.4 Vpp differential full scale, 0.9 V common mode, each driven from a source of at most 50 ohm |
| clk | input | 65 MHz bit clock, 50% duty |
| rst_n | input | active-low reset, asserted asynchronously, released on clk |
| data[9:0] | output | offset-binary code, 512 at zero input |
| valid | output | high for one cycle at the end of every conversion, when data is loaded |

## Layout

![Comparator core](doc/cmp_core_layout.png)

The comparator core is the one drawn block. `tools/draw_cmp_core.py` draws it with gdstk from the
device sizes of its three netlists (`make layout` writes `build/layout/cmp_core.gds`, which is never
committed), and `make layout-png` draws the picture above. The core measures 93.70 by 336.52 um,
31532 um2 (`cmp_core.area_um2`, from `signoff run signoff/cmp_core.toml` on 2026-12-24 at
23:32 UTC, commit 731aa84). Comparator B is the mirror image of A about the horizontal axis, and each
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
2.31 fF on top_n. The top_load bench measures both plates, and top_p is the heavier (Datasheet, Electrical characteristics).

The calibration nodes run between their 22 pF capacitors, the pump and the input row on a met5
spine over a grounded met4 shield, which covers every pump, clock and logic track the spine
crosses. In the extraction of the run above, all pump, clock and logic nets together couple
1.8 fF to calp_a, 0.6 fF of it from the gate lines of its own share switches, where the earlier
unshielded met4 spine had 4.6 fF (commit 9ccdb0b). The shield stops where the pump's branch
tracks end, so that each switched pump node keeps about 2.0 to 2.7 fF of wiring, which the pump
netlist counts in its node capacitances. The 22 pF capacitors lie at both ends, side by side and
alike for each comparator, and take most of the area.

`signoff/cmp_core.toml` holds the drawn core alone: DRC in KLayout and Magic, LVS in Netgen, the
extraction, its decision time for a 0.5 LSB input (at most 4 ns at every corner, from the timing
budget of the architecture, 3.80 ns at ss_cold in that run) and one planted layout fault, an
lvt device drawn without its lvtn layer, which LVS must catch. Every bench of `signoff/scola.toml`
that includes the core simulates its extracted layout.

## Results

The datasheet (doc/datasheet.rst) gives every row of the specification and of the project's own
configuration with its limit, worst value, corner and source, from the CI run of 2026-12-25
04:51 UTC at commit a10f959. It also gives the
model's figures at each corner, the routed controller's timing and area, power, the calibration's
start-up and tracking, the plots and what is not yet verified. That run ended SIGNOFF FAIL on row
offset_difference alone, 0.917 mV against 0.7 mV at ff_cold sample 8, which now stands in
`signoff/pending`. No CI run has been made since that entry was added.

The model (`scola/model.py`) converts a sequence of inputs as the transistors and the controller
do, with parameters that its bench takes from short block runs at each corner, and gives the SNDR
near Nyquist. `convert(parameters, levels)` returns each conversion's code, which comparator was
X, whether a pump moved and with which step, and both offsets, and `Parameters.ideal()` gives a
converter with no noise, mismatch or distortion. The controller's bench converts 260 inputs of
the model in Verilator and checks every code and pump update against it (`scola/model_vectors.py`).

Four faults are planted, each a patch that signoff applies to a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/layout_missing_lvtn.patch | lvt devices drawn without their lvtn layer | LVS of the core |
| tests/faults/cdac_top_wire_unit.patch | the array's top-plate wire load typed as 20p for 20f | row sndr (model) |
| tests/faults/short_nmos_width.patch | the short's NMOS typed as 2.8 um for 28 um | row short_ron |
| tests/faults/logic_no_alternation.patch | comparators X and Y that never swap | row logic_bench |

### CPU time

Each `signoff run` is timed by `make check` and runs as many benches at a time as the machine has
cores. In the CI run of 2026-12-25 04:51 UTC at commit a10f959, on eight cores,
`signoff/cmp_core.toml` used 179 s of user CPU, and `signoff/scola.toml` 34221 s of user and
172 s of system CPU (5025 s wall), 573.3 minutes of user CPU in all against the 170 minutes that a
2-core CI machine allows. `.ci/run` took 86 minutes of wall time. A `make plots` run shared the
machine for its first ten minutes. The open items hold the excess. The runs of each bench, summed
from their run folders' file times:

| Bench | Runs | Seconds |
|---|---|---|
| hold | 60 | 24382 |
| convert | 5 | 4629 |
| sampler | 5 | 1618 |
| loop | 2 | 1443 |
| sampler_stress | 5 | 861 |
| model | 5 | 489 |
| power | 1 | 373 |
| flow | 1 | 222 (267 s of user CPU) |
| switch_ron, short, driver_settle, logic, top_load, drift, noise, cdac_units | 30 | 363 |
| core_decision (cmp_core.toml) | 5 | 146 |

The machine of that run is about twice as slow as the one of the earlier sessions. One hold run
on one thread, alone on the machine, took 253 to 315 s of user CPU (2026-12-25 04:30 to 04:52
UTC), and in the CI run 406 s on average. The best figure, 180.2 minutes, came from an earlier
session's CI run at four runs at a time (commit 066727d) on a faster machine. The hold runs'
400 update cycles hold four fifths of the solver's points, because every pump pulse needs about
40 steps of its own (Design failures, Hold on the extracted core over the CI time budget).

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
`$FLOW_HOME`, with OpenROAD on the path) on sky130hd at 65 MHz, timed and repaired at three Liberty
corners with a 5 % derate (ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95), and writes everything
under build/flow. The flow bench runs it and prints the worst setup and hold slack and the
violations left by detailed routing. `make flow-delays` then writes flow/delays.toml, the routed
clock-to-output delays at each analog corner's nearest Liberty, which the convert and loop decks
give the controller's outputs. `make plots` runs the model at ss_hot and the hold bench at tt with
+22 mV injected, and draws the datasheet's plots into doc/.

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
Python 3 with numpy, pytest, gdstk and matplotlib (requirements.txt), Magic, Netgen and KLayout,
GNU make and g++, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the sky130A PDK
under `$PDK_ROOT`. It also needs `signoff`, the sign-off tool that judges
every row of the specification and the project's own rows in `signoff/scola.toml` and
`signoff/cmp_core.toml`. The last line of `signoff run` gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason.

## Documents

The documents in doc/ are:

| Document | Contents |
|---|---|
| Datasheet | the user guide: pins, timing, calibration, every figure with its source, area, power |
| Design review | faults found in the plan, their fixes and the runs that cover them |
| Design failures | design failures met on the way, with cause and fix |
| Corner crossings | block benches at the crossings beyond the locked corners (generated) |

The open items, every row, cell and fault not yet met or built, stand in `signoff/pending`, which
`make check` prints.
