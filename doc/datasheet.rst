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
CI_RUN.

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
     - SNDR_RANGE
     - every corner (model)
   * - Comparator noise
     - NOISE_WORST mV rms
     - ss_hot, estimate from .noise (extracted core)
   * - Residual offset after calibration
     - RESIDUAL_WORST mV worst of 10 mismatch samples
     - every corner, noiseless transient (extracted core)
   * - Power
     - POWER_TT uW
     - tt, 5 MS/s, controller and reference charge included (transistors)
   * - Supply, temperature
     - 1.71 to 1.89 V, -40 to 125 C
     -
   * - Area
     - about 0.06 mm2 (estimate)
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

The routed controller meets its own budgets, 2.0 ns from clk to the comparator and pump clocks and
2.4 ns to the DAC controls, at the kit's slow Liberty corners (see Controller). The converter's
benches use the routed controller's clock-to-output delays at each corner (flow/delays.toml).

Calibration
-----------

Start-up
   After rst_n is released, each comparator's calibration nodes start at vref, and each
   comparator takes its first 80 updates with the coarse step and the rest with the fine step.
   A comparator updates once every two conversions (400 ns), so the coarse window lasts 32 us.
   The hold bench starts with the calibration nodes at ground, goes through the core's own reset,
   and takes 200 updates of each comparator (80 us). Over 10 mismatch samples at every corner the
   residual offset is then at most RESIDUAL_WORST mV and the two comparators differ by at most
   DIFFERENCE_WORST mV (extracted core). The calibration reaches at least REACH_WORST mV, five
   times the 7 mV raw offset sigma that raw_offset_sigma_a and raw_offset_sigma_b hold. Leave
   80 us after reset before you rely on the full accuracy.

Tracking
   In steady state each comparator moves one fine step every 400 ns against its own decision on
   the shorted plates. The fine step is 0.145 to 0.200 mV at the input (model's pump run), so a
   drift of up to about 0.36 mV per us can be followed. With comparator noise the offset dithers
   about its balance with an rms of STEADY_RMS mV (model, 10240 updates), and it reaches
   STEADY_PEAK mV at its largest, which is over the 0.5 mV of the residual offset row (see Not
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
      GAIN_TABLE

Electrical characteristics
--------------------------

The table below lists every row of the specification and of the project's own configuration with
its worst value over the corners and mismatch samples of CI_RUN. Stretch rows are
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
   MODEL_TABLE

.. image:: model_spectrum.png

.. image:: model_linearity.png

The plots come from ``make plots`` (model at ss_hot and hold at tt with +22 mV injected,
PLOTS_RUN). The DNL and INL come from a slow ramp through the model with 200 points a code.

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

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   FLOW_TABLE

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
     - drawn layout
   * - Controller
     - DIE_AREA (die), CORE_AREA (core)
     - routed by the flow
   * - Two capacitor arrays
     - about 16600
     - estimate: 1024 units of 1.3 x 1.3 um a side at a 2.5 um pitch, plus 30 % for the dummy
       ring and bottom-plate wiring
   * - DAC drivers, bootstrapped switches, short and clock drivers
     - about 7000
     - estimate: twice the drawn area of their devices and boost capacitors
   * - Whole block
     - about 57000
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
   POWER_TABLE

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
PLOTS_RUN). The offset is referred to the input with the gain that the run measures at the
calibrated point, so the early coarse updates read only roughly.

Not yet verified
----------------

These items stand open in ``signoff/pending``:

PENDING_LIST
