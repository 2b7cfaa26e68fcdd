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
committed), and `make layout-png` draws the picture above. The core measures 67.70 by 311.52 um,
21090 um2 (`cmp_core.area_um2`, from `signoff run signoff/cmp_core.toml` on 2026-12-24 at 00:55
UTC, commit 5651905). Comparator B is the mirror image of A about the horizontal axis, and each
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
2.31 fF on top_n. The top_load bench, which measures top_p, read 99.12 fF at ss_hot on 2026-12-24
at 00:37 UTC (commit 9ccdb0b), against 98.32 fF before the pairs were interleaved (2026-12-23,
23:38 UTC, commit 894b4cc).

The calibration nodes run between their 10 pF capacitors, the pump and the input row on a met5
spine over a grounded met4 shield, which covers every pump, clock and logic track the spine
crosses. In the extraction of the run above, all pump, clock and logic nets together couple
2.0 fF to calp_a, 0.6 fF of it from the gate lines of its own share switches, where the earlier
unshielded met4 spine had 4.6 fF (commit 9ccdb0b). The shield stops where the pump's branch
tracks end, so that each switched pump node keeps about 2.1 to 2.5 fF of wiring, which the pump
netlist counts in its node capacitances. The 10 pF capacitors lie at both ends, side by side and
alike for each comparator, and take most of the area.

`signoff/cmp_core.toml` holds the drawn core alone: DRC in KLayout and Magic, LVS in Netgen, the
extraction, its decision time for a 0.5 LSB input (at most 4 ns at every corner, from the timing
budget of the architecture, 3.75 ns at ss_cold in the 00:55 UTC run) and one planted layout fault, an
lvt device drawn without its lvtn layer, which LVS must catch. Every bench of `signoff/scola.toml`
that includes the core simulates its extracted layout.

## Results

The figures below come from single bench runs of `signoff sim` on 2026-12-23 between 15:00 and
17:45 UTC, each named with its bench and corner, on the schematics (the converter's benches still
simulate the comparator core's schematic, see the open items) unless they say extracted. The whole
`signoff run` of both configurations ran in `.ci/run` on a fresh clone of commit da8cd92, started
at 17:41 UTC. Its table is left in `build/signoff/scola/spec/table.md`, and `make check` prints
it.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| convert_tt: code error of eight DC levels | at most 2 LSB | 0.607 LSB | convert, tt | schematic |
| gain_error (reported) | none | 1.767 % | convert, tt | schematic |
| short_residue: top-plate difference at the calibrating firings | at most 0.05 mV | 0.056 mV at ss_cold, not met | convert, every corner, CI run | schematic |
| residual_offset | at most 0.5 mV | 0.021 to 0.105 mV | hold, tt, 2 samples | schematic (the row asks for extracted layout) |
| offset_difference | at most 0.7 mV | 0.084 mV | hold, tt, 2 samples | schematic (the row asks for extracted layout) |
| residual with -22 mV injected | at most 0.5 mV | 0.65 to 0.73 mV | hold, tt | extracted core, not met |
| cal_reach: reach of 80 coarse and 120 fine updates | at least 35 mV | 57 to 67 mV | hold, tt and ss_cold | schematic |
| comparator_noise, an estimate from .noise | at most 0.6 mV | 0.308 mV | noise, ss_hot | extracted core |
| top_parasitic | at most 100 fF | 95.6 fF | top_load, ss_hot | extracted core |
| decision_time: 0.5 LSB input | at most 4 ns | 3.69 ns | core_decision, ss_cold | extracted core |
| sampler_stress | at most 1.95 V | 1.938 V | sampler_stress, every corner, ff_cold worst | schematic, real DAC drivers |
| dac_settle | at most 4 ns | 3.60 ns | driver_settle, every corner, ss_cold worst | schematic |
| sampler_sfdr | at least 68 dB | 96.3 dB | sampler, tt | schematic, real DAC drivers |
| power | at most 600 uW | 197.6 uW | power, tt | schematic, synthesised controller as kit cells |
| sndr, model_agreement | | not measured | | the model is not built |
| logic_setup_slack, logic_hold_slack, logic_routing | | not measured | | the controller is not routed |

On the extracted core the calibration pump's fine step is 1.43 to 1.47 mV input-referred against
0.10 to 0.12 mV in the calibration budget (hold, tt), because the wiring on its switched nodes is
ten times its designed capacitance. This is why the converter's benches do not use the extracted
core yet.

### CPU time

Each `signoff run` is timed by `make check`. In the CI run above, `signoff/cmp_core.toml` used
130 s of user CPU, and `signoff/scola.toml` 26445 s of user and 113 s of system CPU (3799 s wall
on eight cores), far over the 170 minutes that a 2-core CI machine allows. The hold runs took
about 270 s each with eight runs sharing the machine (13639 s over the first 52 runs, from their
run folders' file times), and the five convert runs 3107 s in all. The verdict of that run was
SIGNOFF FAIL on one new row, short_residue, which now stands in the open items with its figure.
The CPU time stands there too.

## Getting started

Two commands do all the set-up on a fresh machine with the tools below on the path:

```
make convert   # builds the controller for d_cosim and converts the eight DC levels at tt, printing the codes
make check     # builds everything, runs the tests, runs signoff on each configuration in signoff/ and prints the open items
```

`make tables` writes the gm/ID and inverter delay tables that the device sizes were read from
(build/tables). `make logic-test` runs the controller test in Verilator. `make layout` draws the
comparator core. One bench at one corner runs with `signoff sim signoff/scola.toml BENCH --corner
tt`. `make check` prints the user and system CPU time of each `signoff run`.

Three longer runs stay out of CI, and their results are written down. `make crossings` runs each
block's shortest bench at the corners that the specification's ranges allow beyond the five
locked ones and writes the generated Corner crossings document. `make hold-network` runs the hold
bench at tt and ss_cold on the converter's own top-plate network against its 50 ohm sources.
`make reach` runs the hold bench at the five corners with 35 mV injected either way, five times
the 7 mV raw offset sigma, which the calibration must cancel within its 200 updates (Design
review, R4-1).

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
