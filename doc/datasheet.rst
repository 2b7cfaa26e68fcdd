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
the CI run of 2026-12-24 19:23 UTC at commit ac7e5d8 (``.ci/run`` on a fresh clone).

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
     - 2.4 Vpp differential nominal, 2.343 to 2.363 Vpp effective
     - common mode 0.9 V; effective full scale from the gain error at each corner (transistors)
   * - SNDR near Nyquist, -1 dBFS
     - 60.09 dB worst (ff_hot), 60.47 dB best
     - every corner (model)
   * - Comparator noise
     - 0.293 mV rms
     - ss_hot, estimate from .noise (extracted core)
   * - Residual offset after calibration
     - 0.271 mV, worst of 10 mismatch samples
     - every corner, noiseless transient (extracted core)
   * - Power
     - 226.7 uW
     - tt, 5 MS/s, controller and reference charge included (transistors)
   * - Supply, temperature
     - 1.71 to 1.89 V, -40 to 125 C
     -
   * - Area
     - about 0.055 mm2 (estimate)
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
     - 2.4 Vpp differential full scale, 0.9 V common mode
   * - clk
     - input
     - 65 MHz bit clock, 50 % duty
   * - rst_n
     - input
     - active low, asserted asynchronously, released on clk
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
controls and 2.4 ns to the DAC controls. The routed controller misses them by up to 0.04 ns at the
kit's ss_100C_1v60 Liberty and by up to 0.23 ns at ss_n40C_1v60 (see Controller). The converter's
benches use the routed controller's own clock-to-output delays at each corner (flow/delays.toml),
so the converter's figures include them.

Calibration
-----------

Start-up
   After rst_n is released, each comparator's calibration nodes start at vref, and each
   comparator takes its first 80 updates with the coarse step and the rest with the fine step.
   A comparator updates once every two conversions (400 ns), so the coarse window lasts 32 us.
   The hold bench starts with the calibration nodes at ground, goes through the core's own reset,
   and takes 200 updates of each comparator (80 us). Over 10 mismatch samples at every corner the
   residual offset is then at most 0.271 mV and the two comparators differ by at most
   0.250 mV (extracted core). The calibration reaches at least 53.5 mV, five
   times the 7 mV raw offset sigma that raw_offset_sigma_a and raw_offset_sigma_b hold. Leave
   80 us after reset before you rely on the full accuracy.

Tracking
   In steady state each comparator moves one fine step every 400 ns against its own decision on
   the shorted plates. The fine step is 0.145 to 0.200 mV at the input (model's pump run), so a
   drift of up to about 0.36 mV per us can be followed. With comparator noise the offset dithers
   about its balance with an rms of 0.163 to 0.195 mV (model, 10240 updates), and it reaches
   0.56 to 0.73 mV at its largest, which is over the 0.5 mV of the residual offset row (see Not
   yet verified).

Over range
   A conversion whose code is 0 or 1023 moves no pump, because the short cannot settle a top
   plate difference of more than a few LSB before the calibrating firing. The skipped update does
   not count toward the 80 coarse updates. While the input stays over range the calibration
   holds and its offset drifts with the leakage of the calibration nodes. Near the balance of a
   small offset the drift is 0.011 mV in 1 ms, and at ff_hot a comparator balanced against a
   35 mV raw offset drifts 0.33 to 0.94 mV in 1 ms (cal_pump schematic, Design review R6-2).
   When the input returns, the offset recovers at one fine step per 400 ns, so a drift of
   0.94 mV is taken back in about 7 updates (2.8 us) at the smallest fine step, 0.145 mV.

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
        - +1.926 %
        - 2.355 Vpp
      * - ss_hot
        - +1.563 %
        - 2.363 Vpp
      * - ff_cold
        - +2.335 %
        - 2.345 Vpp
      * - ss_cold
        - +1.554 %
        - 2.363 Vpp
      * - ff_hot
        - +2.433 %
        - 2.343 Vpp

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
     - 60.15
     - 9.70
     - 82.7
     - 0.183
   * - ss_hot
     - 60.10
     - 9.69
     - 83.7
     - 0.175
   * - ff_cold
     - 60.35
     - 9.73
     - 82.2
     - 0.195
   * - ss_cold
     - 60.47
     - 9.75
     - 83.0
     - 0.163
   * - ff_hot
     - 60.09
     - 9.69
     - 82.0
     - 0.180

.. image:: model_spectrum.png

.. image:: model_linearity.png

The plots come from ``make plots`` (the model at ss_hot and the hold bench at tt with +22 mV
injected, 2026-12-24 20:23 to 20:36 UTC, commit ac7e5d8). The DNL and INL come from a slow ramp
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
own 2.0 ns budget to clk_a and clk_b, plus 0.17 ns of clock driver and the core's 3.80 ns decision
time at ss_cold.

The slack, violations and CPU time come from the CI run's flow bench, and the delays from
flow/delays.toml (flow run of 2026-12-24 18:57 UTC, which the CI run's flow reproduced exactly).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, 5 % derate
     - -0.229 ns at ss_n40C_1v60, -0.038 ns at ss_100C_1v60 (open)
   * - Worst hold slack, 5 % derate
     - +0.096 ns
   * - Violations after detailed routing
     - 0
   * - Clock to clk_a and clk_b, latest edge, no derate
     - 0.80 ns (tt), 1.52 ns (ss_100C_1v60), 1.61 ns (ss_n40C_1v60), 0.53 ns (ff_n40C_1v95)
   * - Clock edge to the DAC controls, latest edge, no derate
     - 1.21 ns (tt), 2.28 ns (ss_100C_1v60), 2.45 ns (ss_n40C_1v60), 0.81 ns (ff_n40C_1v95)
   * - Flow CPU time
     - 372 s user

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
     - 24205 (77.70 x 311.52 um)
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
     - about 55000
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
     - 80.96
     - comparators, pumps, bootstrapped switches
   * - dvdd
     - 112.52
     - controller, clock drivers, DAC driver first stages
   * - vref
     - 33.24
     - DAC drivers' output stages and reference charge
   * - Total
     - 226.72
     -

The benches do not split avdd between the comparators, pumps and bootstrapped switches, so the
architecture's budget by block is not checked block by block.

Layout
------

.. image:: cmp_core_layout.png

The comparator core is the one drawn block: both comparators with their calibration pairs,
charge pumps and 10 pF calibration capacitors. It passes DRC in KLayout and Magic and LVS in
Netgen, and every bench that includes the core simulates its extracted capacitances.

Calibration in the hold bench
-----------------------------

.. image:: calibration.png

The plot shows each comparator's input offset after each update, from the zero state with
+22 mV injected at the input, read from the hold bench at tt (extracted core, nominal sample,
``make plots``, 2026-12-24 20:23 to 20:36 UTC, commit ac7e5d8). The offset is referred to the input
with the gain that the run measures at the calibrated point, so the early coarse updates read only
roughly.

Not yet verified
----------------

These items stand open in ``signoff/pending``:

.. list-table::
   :header-rows: 1

   * - Item
     - What is open
   * - ``short_residue``, ``short_kick``
     - With the routed controller's delays, X's rising and Y's falling clock at 12 T are 76 ps
       apart at ss_cold, and the calibrating firing sees 0.096 mV at its edge and a mean kick of
       0.234 mV at +-1.1 V, over 0.05 and 0.2 mV. A DC input near full scale at ss_cold then
       calibrates each comparator about 0.2 mV off.
   * - ``model_steady_peak``, ``model_steady_difference_peak``
     - With noise, each loop's offset reaches 0.56 to 0.73 mV at its peak and the two comparators
       differ by up to 1.07 mV, over 0.5 and 0.7 mV, although the rms is under 0.2 mV. The model
       meets both with a fine step near 0.08 mV, against the pump's 0.145 to 0.200 mV.
   * - ``logic_setup_slack``
     - The routed controller misses its 2.0 and 2.4 ns output budgets by up to 0.23 ns at the
       kit's ss_n40C_1v60 Liberty.
   * - ``short_kick_full_scale``
     - A conversion in the last few codes at ss_cold moves a pump with a kick just over 0.2 mV
       (Design review R6-1).
   * - ``overrange_drift``
     - While the input stays over range, a comparator calibrated against a large raw offset drifts
       up to 0.94 mV in 1 ms at ff_hot (Design review R6-2).
   * - ``switching_stress``
     - With 100 ps edges at ff_cold, about 90 core devices see up to 2.047 V at switching edges,
       over the 1.95 V rule for 1.8 V devices.
   * - ``ci_cpu_time``
     - The sign-off run takes more CPU time than a 2-core CI machine allows.
