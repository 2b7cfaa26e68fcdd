SCOLA datasheet
===============

SCOLA is a 10-bit, 5 MS/s differential successive-approximation ADC hard block on SKY130 for
automotive and industrial sensor interfaces. Bootstrapped switches sample the input on the top
plates of two binary MIM capacitor arrays. Two double-tail comparators, A and B, take the ten bit
decisions in turn, and each cancels its own offset in the background, so no trim is needed at
test. In the last cycle of every second conversion the top plates are shorted, the comparator
that took the first decision fires on that zero input, and a charge pump moves its calibration
pair one step against the decision. A synchronous controller runs the 13-cycle conversion from a
65 MHz bit clock.

Every figure in this datasheet names its source: the model (numpy, with parameters from block
simulations at the same corner), the extracted layout of the comparator core, the schematics of
the other blocks, or the routed controller. Unless a figure names another run, it comes from
the CI run of 2026-12-25 04:51 UTC at commit a10f959 (``.ci/run`` on a fresh clone), which
ended SIGNOFF FAIL on row offset_difference alone (see Not yet verified).

Summary
-------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Conditions and source
   * - Resolution
     - 10 bit, offset binary, 512 at zero input
     -
   * - Sample rate
     - 5 MS/s (13 cycles of a 65 MHz clock)
     -
   * - Full scale
     - 2.4 Vpp differential nominal, 2.344 to 2.363 Vpp effective
     - common mode 0.9 V; effective full scale from the gain error at each corner (transistors)
   * - SNDR near Nyquist, -1 dBFS
     - 60.15 dB worst (ff_hot), 60.64 dB best
     - every corner (model)
   * - Comparator noise
     - 0.291 mV rms
     - ss_hot, estimate from .noise (extracted core)
   * - Residual offset after calibration
     - 0.479 mV, worst of 10 mismatch samples
     - every corner, noiseless transient (extracted core)
   * - Power
     - 247.2 uW
     - tt, 5 MS/s, controller and reference charge included (transistors)
   * - Supply, temperature
     - 1.71 to 1.89 V, -40 to 125 C
     -
   * - Area
     - about 0.062 mm2 (estimate)
     - see Area

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - avdd, dvdd
     - supply
     - 1.71 to 1.89 V; dvdd feeds the controller and its clock drivers
   * - vss
     - ground
     - common ground
   * - vref
     - input
     - 1.2 V DAC reference, from a source of at most 10 ohm
   * - vin_p, vin_n
     - analog input
     - 2.4 Vpp differential full scale, 0.9 V common mode, each driven from a source of at most
       50 ohm
   * - clk
     - input
     - 65 MHz bit clock, 50 % duty
   * - rst_n
     - input
     - active low, asserted asynchronously, released on clk; hold it low for at least 8 clock
       cycles, which bring the calibration nodes to vref
   * - data[9:0]
     - output
     - offset-binary code, 512 at zero input
   * - valid
     - output
     - high for one cycle at the end of every conversion, when data is loaded

Timing
------

T is 15.38 ns and a conversion is cycles 0 to 12 (200 ns). The comparator that takes the first
decision is called X and the other Y. X is A in even conversions and B in odd ones.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - the short opens and the DAC bottom plates return to their reset state
   * - 0.5 T to 1.5 T
     - sample is high; the input is held on the falling edge at 1.5 T
   * - k T, k = 2 to 11
     - X fires on even k, Y on odd k, each for one cycle
   * - (k + 0.5) T
     - the controller captures the decision and switches one capacitor
   * - 11.5 T
     - the short closes
   * - 12 T
     - X fires on the shorted plates
   * - 12.5 T to 13 T
     - X's pump takes one step against X's decision, unless the code is 0 or 1023
   * - 12 T
     - valid rises with the new code on data

The first conversion starts on the third rising edge of clk after rst_n is released, because the
release passes a two-stage synchronizer. data is held between two valid strobes, so you can read
it on any edge of that interval.

The controller's budgets are 2.0 ns from clk to the comparator, sample, short, pump and coarse
controls and 2.4 ns to the DAC controls, and the routed controller meets them at its three Liberty
corners (see Controller). The converter's benches use the routed controller's own clock-to-output
delays at each corner (flow/delays.toml), so the converter's figures include them.

At every handover one comparator's clock rises as the other's falls, and each edge kicks the top
plates. The clock driver gates each comparator clock low by the other comparator's controller
input, so the two edges reach the core about 30 ps apart and their kicks cancel in the
calibrating firing. The controller's comparator clocks must stay within about 100 ps of each
other for that (Design review, R8-5); the routed skews are 9 to 81 ps. What is left of the kick
grows with the code's distance from mid-scale and is largest at ss_cold. Row short_kick reads it
at every corner with levels at +-1.16 V, codes 5 to 9 from either end. In the last few codes the
calibrating firing's bias can exceed the row's 0.2 mV (see Not yet verified).

Calibration
-----------

Start-up
   After rst_n has been low for at least 8 clock cycles and is released, each comparator's
   calibration nodes start at vref, and each
   comparator takes its first 80 updates with the coarse step and the rest with the fine step.
   A comparator updates once every two conversions (400 ns), so the coarse window lasts 32 us.
   The hold bench starts with the calibration nodes at ground, goes through the core's own reset,
   and takes 200 updates of each comparator (80 us). Over 10 mismatch samples at every corner the
   residual offset is then at most 0.479 mV (extracted core). The two comparators differ by at
   most 0.583 mV in 49 of the 50 samples, and by 0.917 mV at ff_cold sample 8, over the 0.7 mV
   of offset_difference (see Not yet verified). Estimated from its steps at the calibrated point,
   the calibration reaches at least 38.5 mV, and the hold bench run with 35 mV injected either
   way, five times the 7 mV raw offset sigma that raw_offset_sigma_a and raw_offset_sigma_b hold,
   cancelled it to 0.35 mV or less at the five corners (make reach, 2026-12-25 00:55 to 01:02 UTC,
   commit aeaf41e, before the hold bench's pump pulses were shortened). Leave 80 us after reset before you rely on the full accuracy.

Tracking
   In steady state each comparator moves one fine step every 400 ns against its own decision on
   the shorted plates. The fine step is 0.056 to 0.101 mV at the input near balance (hold bench,
   extracted core) and smaller far from it, so a drift of up to about 0.12 mV per us can be
   followed. The model uses its schematic pump run's 0.071 to 0.097 mV. With comparator noise the
   offset dithers about its balance with an rms of 0.106 to 0.123 mV (model, 10240 updates). It
   reaches 0.36 to 0.47 mV at its largest, and the two comparators differ by at most 0.55 to
   0.63 mV.

Over range
   A conversion whose code is 0 or 1023 moves no pump, because the short cannot settle a top
   plate difference of more than a few LSB before the calibrating firing. The skipped update does
   not count toward the 80 coarse updates. While the input stays over range no update is made,
   and each comparator's offset drifts with the leakage of its calibration nodes. A comparator
   with nominal devices balanced against a 35 mV raw offset drifts at most 0.026 mV in 1 ms at the
   five corners (row overrange_drift, extracted core). With device mismatch its two calibration
   nodes leak unequally, and at ff_hot the drift in 1 ms exceeds the row's 0.1 mV. The drift
   grows faster than the time: at ff_hot it is 0.088 mV after 10 ms, 1.1 mV after 100 ms and
   25 mV after 1 s (drift deck lengthened, 2026-12-25 00:12 UTC, commit 9e4c996). When the input
   returns, the offset recovers at one fine step per 400 ns, about 0.03 mV at that balance, so for
   nominal devices 100 ms of over-range is taken back in about 12 us and 1 s in about 0.3 ms, with
   codes up to 11 LSB off meanwhile (Design review, R8-2).

Full scale
   Top-plate sampling divides every DAC step by 1 + Cp/Carray, so the codes grow by the gain
   error and the codes 0 and 1023 are reached inside the nominal 2.4 Vpp. The effective full
   scale is 2.4 Vpp / (1 + gain error):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Gain error (transistors)
        - Effective full scale
      * - tt
        - +1.933 %
        - 2.354 Vpp
      * - ss_hot
        - +1.546 %
        - 2.363 Vpp
      * - ff_cold
        - +2.253 %
        - 2.347 Vpp
      * - ss_cold
        - +1.588 %
        - 2.362 Vpp
      * - ff_hot
        - +2.379 %
        - 2.344 Vpp

Electrical characteristics
--------------------------

The table below lists every row of the specification and of the project's own configuration with
its worst value over the corners and mismatch samples of that CI run. Stretch rows are
reported and gate nothing. The rows in ``signoff/pending`` are listed in Not yet verified.

.. include:: datasheet_figures.rst

Model
-----

``scola/model.py`` converts a sequence of inputs as the transistors and the controller do: top
plate sampling with kT/C noise and the sampler's second and third harmonic, the attenuation
Carray/(Carray + Cp) of every DAC step, the binary array with MIM unit mismatch, comparators A and
B taking the decisions in turn with their own offset and noise, and each comparator's sign-sign
loop with its coarse window, fine step, droop and calibration common mode. Every random draw
comes from a fixed seed. The model bench takes every parameter from five short block runs at its
own corner (comparator noise and calibration gain from .noise and .ac on the extracted core, the
top-plate load, the pump's steps and droop, a seven-sample sampler run and the MIM unit spread),
and converts three records of 4096 samples of a -1 dBFS tone at 1755/4096 of the sample rate.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - ENOB
     - SFDR (dB)
     - Steady offset rms (mV)
   * - tt
     - 60.36
     - 9.73
     - 82.9
     - 0.116
   * - ss_hot
     - 60.26
     - 9.72
     - 82.6
     - 0.116
   * - ff_cold
     - 60.55
     - 9.77
     - 82.6
     - 0.123
   * - ss_cold
     - 60.64
     - 9.78
     - 82.2
     - 0.106
   * - ff_hot
     - 60.15
     - 9.70
     - 82.8
     - 0.120

.. image:: model_spectrum.png

.. image:: model_linearity.png

The plots come from ``make plots`` (the model at ss_hot and the hold bench at tt with +22 mV
injected, 2026-12-25 04:52 to 05:02 UTC, commit a10f959). The DNL and INL come from a slow ramp
through the model with 200 points a code. The model's parameters there are those of its own run at
ss_hot, whose SNDR equals the CI run's.

The converter bench converts its eight DC levels in the model as well, from its own top plate and
gain runs, and the largest code difference is model_agreement, at most 1 LSB.

Controller
----------

The controller ``rtl/sar_logic.sv`` is placed and routed by the kit's stock OpenROAD flow scripts
on sky130hd at 65 MHz (``make flow``). It is timed and repaired at three Liberty corners with a
5 % derate: ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95. There is no Liberty at 1.71 V, so the
slow corners are pessimistic in supply. The input delay of cmp_a and cmp_b is the controller's
own 2.0 ns budget to clk_a and clk_b, plus 0.18 ns of clock driver and the core's 3.80 ns decision
time at ss_cold.

The slack, violations and CPU time come from the CI run's flow bench, and the delays from
flow/delays.toml (flow run of 2026-12-25 00:08 UTC, which the CI run's flow reproduced).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, 5 % derate
     - +0.270 ns at ss_n40C_1v60, +0.417 ns at ss_100C_1v60
   * - Worst hold slack, 5 % derate
     - +0.109 ns
   * - Violations after detailed routing
     - 0
   * - Clock to clk_a and clk_b, latest edge, no derate
     - 0.65 ns (tt), 1.23 ns (ss_100C_1v60), 1.31 ns (ss_n40C_1v60), 0.43 ns (ff_n40C_1v95)
   * - Clock edge to the DAC controls, latest edge, no derate
     - 0.95 ns (tt), 1.80 ns (ss_100C_1v60), 1.95 ns (ss_n40C_1v60), 0.63 ns (ff_n40C_1v95)
   * - Flow CPU time
     - 267 s user

Its self-checking bench runs in Verilator. It converts scripted codes, constant comparator
outputs and levels through a comparator model, and the numpy model's own conversions of 260
inputs (ramps through both ends, steps, full scale, over range, and offsets that drift while the
loops follow them), and checks every code, every pump update and every coarse step against the
model. A reset test in Icarus fails on any unknown output.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - Comparator core (both comparators, pumps and calibration capacitors)
     - 31532 (93.70 x 336.52 um)
     - drawn layout (make layout)
   * - Controller
     - 8647 (92.99 x 92.99 um die), 7848 (core)
     - routed by the flow
   * - Two capacitor arrays
     - about 16600
     - estimate: 1024 units of 1.3 x 1.3 um a side at a 2.5 um pitch, plus 30 % for the dummy
       ring and bottom-plate wiring
   * - DAC drivers, bootstrapped switches, short and clock drivers
     - about 6000
     - estimate: twice the gate and capacitor area of their devices, 2950 um2 from their netlists
   * - Whole block
     - about 62000
     - sum of the above, before the top-level wiring

Only the comparator core is drawn. The other estimates are not from a layout and can be off by a
third.

Power
-----

The power bench runs the whole converter with the controller as its synthesised kit-cell netlist
for two conversions at tt, 5 MS/s.

.. list-table::
   :header-rows: 1

   * - Supply
     - Power (uW)
     - Blocks
   * - avdd
     - 81.74
     - comparators, pumps, bootstrapped switches
   * - dvdd
     - 132.38
     - controller, clock drivers, DAC driver first stages
   * - vref
     - 33.07
     - DAC drivers' output stages and reference charge
   * - Total
     - 247.19
     -

The benches do not split avdd between the comparators, pumps and bootstrapped switches, so the
architecture's budget by block is not checked block by block.

Layout
------

.. image:: cmp_core_layout.png

The comparator core is the one drawn block: both comparators with their calibration pairs,
charge pumps and 22 pF calibration capacitors. It passes DRC in KLayout and Magic and LVS in
Netgen, and every bench that includes the core simulates its extracted capacitances.

Calibration in the hold bench
-----------------------------

.. image:: calibration.png

The plot shows each comparator's input offset after each update, from the zero state with
+22 mV injected at the input, read from the hold bench at tt (extracted core, nominal sample,
``make plots``, 2026-12-25 04:52 to 05:02 UTC, commit a10f959). The offset is referred to the input
with the gain that the run measures at the calibrated point, so the early coarse updates read only
roughly.

Not yet verified
----------------

These items stand open in ``signoff/pending``:

.. list-table::
   :header-rows: 1

   * - Item
     - What is open
   * - ``offset_difference``
     - At ff_cold sample 8 the hold bench left the two comparators 0.917 mV apart, over the
       0.7 mV limit (extracted core). At ff_cold comparator A settles about 0.44 mV off in four of
       ten samples, and the cause is not found yet.
   * - ``short_kick_full_scale``
     - In the last few codes at ss_cold the calibrating firing sees a kick of about 0.188 mV plus
       the short's residue, which depends on where the input falls within its LSB. The bias is
       estimated at up to about 0.22 mV against the 0.2 mV of short_kick (extracted core,
       converter decks with levels near both ends at ss_cold, 2026-12-25 02:21 to 02:34 UTC and
       02:45 to 03:01 UTC; Design review, R6-1 and R9-1), so a DC input held there calibrates each comparator about 0.2 mV off, inside
       the 0.5 mV of residual_offset.
   * - ``switching_stress``
     - With 100 ps edges at ff_cold, about 90 core devices see up to 2.047 V at switching edges,
       over the 1.95 V rule for 1.8 V devices.
   * - ``ci_cpu_time``
     - The sign-off run takes more CPU time than a 2-core CI machine allows.

The over-range drift beyond 1 ms is not held by any row (Design review, R8-2).
