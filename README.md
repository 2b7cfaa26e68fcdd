# SCOLA

SCOLA is a 10-bit, 5 MS/s differential SAR ADC hard block on SKY130 for automotive and industrial
sensor interfaces. Bootstrapped switches sample the input on the top plates of two binary MIM
capacitor arrays. Two double-tail comparators take the ten bit decisions in turn, and each cancels
its own offset in the background: in the last cycle of every second conversion the top plates are
shorted, the comparator decides on zero input, and a charge pump moves a second input pair, four
times smaller than the main pair, against that decision. No trim is needed at test. A synchronous
SystemVerilog controller runs the 13-cycle conversion from a 65 MHz bit clock.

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
| cmp_core | circuits/cmp_core.spice (both comparators and pumps, the block to be drawn) |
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
committed), and `make layout-png` draws the picture above. The core measures 57.70 by 248.52 um,
14340 um2 (`cmp_core.area_um2`, from `signoff run signoff/cmp_core.toml` on 2026-12-23 at 16:02
UTC). Comparator B is the mirror image of A about the horizontal axis, where top_p and top_n run on
one met3 track, and each comparator is symmetric about its own vertical axis. The calibration
capacitors lie at both ends, side by side for each comparator. The main and calibration pairs are
not yet interdigitated, and clock and pump tracks cross the calibration nodes without shields.

`signoff/cmp_core.toml` holds the drawn core alone: DRC in KLayout and Magic, LVS in Netgen, the
extraction, its decision time for a 0.5 LSB input (at most 4 ns at every corner, from the
timing budget of the architecture) and one planted layout fault, an lvt device drawn without its
lvtn layer, which LVS must catch. The converter's benches in `signoff/scola.toml` still simulate
the core's schematic, because on the extracted core the calibration pump's steps are twelve times
too large (see the open items).

## Results

Every figure below comes from one run of `signoff run signoff/scola.toml`, started on 2026-12-23
at 06:00 UTC on the commit that added this table (verdict SIGNOFF OPEN: every failing row stands in
`signoff/pending`). All were simulated on the schematics with estimated wire loads; nothing is
extracted yet, and the model does not exist yet. "Worst" is the worst value over the five corners
(tt, ss_hot, ff_cold, ss_cold, ff_hot) and, where the row has them, over the mismatch samples.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| convert_tt: code error of eight DC levels, tt | at most 2 LSB | 0.464 LSB | tt | schematic |
| convert: code error, every corner | at most 2 LSB | 0.464 LSB | tt (0.405 to 0.464) | schematic |
| gain_error (reported) | none | 1.527 to 2.362 % | | schematic |
| residual_offset, 10 samples | at most 0.5 mV | 0.175 mV | ss_hot sample 1 | schematic (the row asks for extracted layout) |
| offset_difference, 10 samples | at most 0.7 mV | 0.233 mV | ss_hot sample 1 | schematic (the row asks for extracted layout) |
| offset_before_cal (reported) | none | 14.5 mV | largest of 50 runs | schematic |
| comparator_noise, an estimate from .noise | at most 0.6 mV | 0.336 mV | ss_hot | schematic |
| sampler_sfdr | at least 68 dB | 93.0 dB | ff_hot | schematic |
| power | at most 600 uW | 200.0 uW | tt | schematic, synthesised controller as kit cells |
| logic_bench, logic_reset | 0 | 0, 0 | | RTL in Verilator and Icarus |
| sndr, model_agreement | | not measured | | the model is not built |
| logic_setup_slack, logic_hold_slack, logic_routing | | not measured | | the controller is not routed |

Rows of the project's own, from the design reviews and the architecture's block budgets:

| Row | Limit | Worst | Where |
|---|---|---|---|
| cal_inject_pos, cal_inject_neg: residual with +22 mV and -22 mV injected | at most 0.5 mV | 0.142 mV | ff_hot |
| cal_droop: droop over the 400 ns hold, 10 samples | at most 0.025 mV | 0.0003 mV | ff_hot sample 7 |
| dac_settle: largest DAC half to 0.25 LSB | at most 4 ns | 3.59 ns | ss_cold |
| sampler_stress: largest Vgs, Vgd or Vds of a 1.8 V device at 0.2 V overrange | at most 1.95 V | 1.938 V | ff_cold |
| switch_ron: bootstrapped switch over 0.3 to 1.5 V | at most 100 ohm | 80.2 ohm | ss_hot |
| top_parasitic: top-plate parasitic of one side | at most 100 fF | 98.5 fF | ss_hot |
| short_ron: cal_short at 0.9 V | at most 900 ohm | 663 ohm | ss_cold |
| loop_updates: updates away from balance in the converter | 0 | 0 | tt, ss_cold |
| loop_progress: offset left after the converter's updates | at most 100 % | 33.8 % | ss_cold |
| cdac_capacitance_scaling: 256-unit instance against one unit | 255 to 257 | 256.0 | tt |
| cdac_mismatch_scaling: spread against the square root of the count | 0.8 to 1.25 | 0.981 to 1.035 | tt, 2 samples |

The same run printed these figures with no row. The fine pump step is 0.097 to 0.147 mV
input-referred over the corners, the samples and the injected offsets, against 0.10 to 0.12 mV in
the calibration budget; the coarse step is 0.31 to 0.55 mV. The raw offsets of both comparators
over the ten samples are 6.4 to 6.8 mV rms by corner, against a budget of 5 mV sigma. Both misses
stand in `signoff/pending`.

### Run time of each bench at tt

Seconds of one run at tt in the same signoff run, with up to eight runs sharing the machine's
eight cores; each ngspice run is one thread.

| Bench | Seconds | Bench | Seconds |
|---|---|---|---|
| convert | 303 | power | 275 |
| hold (one sample) | 195 | sampler | 167 |
| loop | 399 | logic | 30 |
| sampler_stress | 19 | driver_settle | 7 |
| switch_ron | 7 | top_load | 4 |
| short | 2 | noise | 2 |
| cdac_units | 1 | | |

The whole `signoff run` took 38 minutes on eight cores.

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

Two longer runs stay out of CI, and their results are written down. `make crossings` runs each
block's shortest bench at the corners that the specification's ranges allow beyond the five
locked ones and writes the generated Corner crossings document. `make hold-network` runs the hold
bench at tt and ss_cold on the converter's own top-plate network against its 50 ohm sources.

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
