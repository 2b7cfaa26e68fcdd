Design review
=============

The plan was reviewed before design work. Each fault below was
shown with a concrete failing case and fixed in the plan. The last column names the run that
covers it in this project, or says plainly that nothing covers it yet. Rows of the project's own
configuration are in ``signoff/scola.toml`` and run in CI with ``signoff run``.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The pump moved the calibration nodes in the direction of the decision. With the calibration
       pair in parallel with the main pair, a +2 mV offset grows by one step each update, to about
       27 mV after 200 updates.
     - fatal to residual offset
     - The update is defined by its effect: a decision that top_p is higher moves the pair so that
       the next zero-input decision leans toward top_n.
     - Rows ``cal_inject_pos`` and ``cal_inject_neg``: the hold bench with +22 mV and -22 mV injected
       through the input sources, residual within 0.5 mV.
   * - DR2
     - Starting at ground, the lvt calibration pair is off, so 200 updates cannot lift the nodes far
       enough and the residual equals the raw offset.
     - fatal to residual offset
     - While rst_n is low the pump drives both nodes to one level from vref. Updates count from
       reset release.
     - The hold bench starts with its calibration nodes at ground and goes through the core's own
       reset, at every corner including ss_cold (rows ``residual_offset`` and ``offset_difference``).
   * - DR3
     - Top-plate sampling divides DAC steps by 1 + Cp/Carray. With 120 fF the codes move 10 to 16 LSB
       between corners, the model misses its agreement row and levels at +-1.2 V clip.
     - fatal to model agreement
     - Cp at most 100 fF per side. The model reads the attenuation per corner from a short cdac run.
       The eight levels lie within +-1.16 V, clear of both ends at every corner, and gain error is
       reported (Change to the converter bench's levels).
     - Row ``top_parasitic`` (top_load bench at every corner) and the convert bench's levels and
       gain error. The converter bench fails when one of its eight levels reads code 0 or 1023 and
       prints the nearest level's distance from the ends. The model and converter benches each
       take the attenuation from their own top-plate run with the comparators in reset, and row
       ``model_agreement`` holds the model's codes within 1 LSB of the transistors' at every
       corner.
   * - DR4
     - The error budget left out the dither of the sign-sign loop and took the offset difference as
       uniform. At the row limits the total is 56.97 dB.
     - fatal to SNDR at the limits
     - Budget lines for both, with design targets that give 58.1 dB.
     - The model bench runs each comparator's sign-sign loop with the noise, steps and droop of its
       own block runs at the corner (rows ``sndr`` and ``sndr_stretch``, 59.96 to 60.48 dB over
       the five corners).
   * - DR5
     - No single step gives both range and residual. At 0.1 mV, 200 updates reach only 20 mV.
     - fatal for large offsets
     - A coarse step of about 0.5 mV for each comparator's first 80 updates after reset, selected
       by sar_logic, then the fine step.
     - The injected-offset rows of DR1, and the controller test (exactly 80 coarse updates for each
       comparator).
   * - DR6
     - Leakage of the off pump switches is 4 to 6 times larger at ff than at ss at 125 C, and no
       corner checked ff at 125 C and 1.71 V.
     - fatal to residual offset at fast and hot
     - Corner ff_hot added. Leakage is made common mode with long-channel regular-Vt switches.
     - Rows ``residual_offset`` and ``offset_difference`` at ff_hot, and row ``cal_droop`` at every
       corner.
   * - DR7
     - Capture and 6 ns of DAC settling leave 0.19 ns before the next firing at ss_hot.
     - costs margin
     - The DAC drivers settle to 0.25 LSB within 4 ns at ss_hot on the cap-high array.
     - Row ``dac_settle``: the driver_settle bench (one driver with its largest capacitor) at every
       corner. Convert at ss_hot runs in the ``convert`` row.
   * - DR8
     - valid rose only when data changed, so a steady input gave almost no strobes.
     - fatal to the function
     - valid is high for one cycle at the end of every conversion.
     - The controller test (``make logic-test``) counts exactly one valid every 13 cycles with a
       constant comparator input.
   * - DR9
     - At 1.89 V with 0.2 V of overrange the boosted gate reaches 3.4 V, and a cascoded 1.8 V
       pull-down carries 2.1 to 2.3 V.
     - costs lifetime
     - 1.8 V devices keep Vgs, Vgd and Vds within 1.95 V. Devices on the boosted node that would
       exceed it are thick oxide.
     - Row ``sampler_stress``: the sampler with each input 0.2 V beyond full scale, largest Vgs, Vgd
       and Vds of every 1.8 V device, at every corner.

Second review
-------------

A second reading of the plan and the specification found two more cases. Both held for the plan:
the plan's droop budget and its benches allowed them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The plan allowed 0.1 mV of droop in 400 ns at ff_hot against a fine step of 0.10 to 0.12 mV.
       In service each comparator updates once per 400 ns, so droop cancels most of each step and
       the loop has no proper equilibrium. The hold bench updates at the bit clock and cannot see
       it.
     - fatal to residual offset in service
     - Droop over 400 ns is held to a quarter of the fine step (0.025 mV) at every corner. The model
       must also show a steady-state offset within 0.5 mV with one update per 400 ns and noise.
     - Row ``cal_droop``: the hold bench's droop over the 400 ns hold with the comparators still
       firing, 10 mismatch samples at every corner, limit 0.025 mV. Row ``model_steady_state``:
       the model's steady-state offset with one update per 400 ns and noise, 0.160 to 0.195 mV
       over the five corners.
   * - R2-2
     - At ss_cold the short's transmission gate has little gate drive with both plates near 0.9 V. A
       weak gate leaves a residue at the calibrating firing, and the loop calibrates to it. No bench
       ran the short inside the converter.
     - fatal to residual offset in service
     - The short's on-resistance at 0.9 V is held to 900 ohm at every corner. A converter run
       starting from a known offset with a nonzero residue must show the updates reducing the
       offset.
     - Row ``short_ron`` (short bench, every corner, limit 900 ohm), and rows ``loop_updates`` and
       ``loop_progress``: the loop bench runs scola_analog with sar_logic in d_cosim from the
       calibrated state moved 20 mV off balance in calp - caln (4.4 to 5 mV at the input) on each
       comparator, at a DC level of 0.37 V that leaves a residue on the plates when the short
       closes, and counts the updates that move either comparator away from its balance (none
       allowed) and the share of the offset left, at tt and ss_cold.

Third review
------------

A review of the landed benches found ten faults in the benches themselves, several of which moved
figures. Each was repaired before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The hold bench and the calibration pre-run drive top_p and top_n from an ideal 0.9 V
       through 50 ohm, while in the converter they are floating top plates of about 4.4 pF joined
       by cal_short only for the calibrating firing. Kickback and the short's charge injection
       never reached the residual offset figures.
     - unknown until measured
     - Measured with ``make hold-network``: the hold bench rebuilt on the converter's own
       top-plate network (both arrays at the reset code through their drivers, the bootstrapped
       switches sampling the input before every ordinary firing, cal_short closed for every
       calibrating firing) against the plain bench at tt and ss_cold.
     - Closed at tt and ss_cold on the schematic core. The first network bench opened the
       bootstrapped switches for only 2.3 ns, shorter than their boosted gate takes to rise, so
       the plates lagged the input by cycles at tt and never tracked at ss_cold. With a sample
       window from 0.55 to 0.85 of a cycle, the short held closed through the updates as sar_logic
       holds it, and the offsets read against the held plate difference, no residual or difference
       moved by more than 0.024 mV (A at ss_cold, read to +-0.021 mV; difference +0.001 mV at tt
       and +0.002 mV at ss_cold), so the hold bench keeps its 50 ohm sources. Runs of
       ``tools/hold_network.py`` on 2026-12-23 between 21:30 and 22:40 UTC, residual ramp of
       +-0.5 mV. ``tests/test_hold_network.py`` checks the windows and the deck's vectors. The
       same comparison on the extracted core with the drawn pump (``make hold-network``,
       2026-12-23 22:28 to 22:50 UTC) moved the residuals by -0.042 and -0.007 mV at tt and
       by -0.014 and -0.017 mV at ss_cold, and the difference by +0.035 and -0.004 mV.
   * - R3-2
     - The loop rows could not see the fault that they were written for. All 13 updates of the loop
       run are coarse and the run ends 1 to 1.5 mV from balance, so a bias of up to about 1.5 mV at
       the calibrating firing passes both rows.
     - hides a fault
     - The convert bench prints the largest top-plate difference at the decision instant of every
       calibrating firing (``short_residue_mv``), held to half the 0.1 mV fine step, because the
       loop settles on that residue as a bias. loop_progress is held to 50 %, the 33.8 % at ss_cold
       plus one coarse step, which a pump at three quarters of its step fails. The loop bench sees
       the direction and size of every update, but no bias smaller than a coarse step.
     - Rows ``short_residue`` (every corner) and ``loop_progress``.
   * - R3-3
     - The hold bench applied 10 forced coarse updates but counted 8, because the last two landed
       in the gain ramp and stepped back. The coarse step read about 25 % low, and gain, fine step
       and droop 1 to 2 % off. The synthetic test had exactly 8 updates, so it could not see this.
     - wrong figures
     - The deck states its phase lengths once as parameters, and its pulse counts follow from
       them, so the 10 forced updates of each comparator fall inside the forced phase.
     - ``tests/test_offset.py`` reads the deck's own phase lengths for its synthetic run, and
       checks that every forced pulse and each of the 200 updates lies inside its phase.
   * - R3-4
     - sampler, sampler_stress and short loaded each bottom-plate half with 100 ohm to an ideal
       vref or vss, 3 to 20 times stronger than the small driver slices.
     - hides a fault
     - The three benches load the arrays with the real dac_driver at the reset code. This showed a
       real fault: tracking kicks the bottom plates about 0.2 V below ground, and the output
       devices, whose gates swung to dvdd, saw 2.0 V from gate to drain at tt and 2.15 V at
       1.89 V and -40 C. The driver's second stage now runs from vref.
     - Row ``sampler_stress`` at every corner, on the real drivers.
   * - R3-5
     - convert accepted any slope, so a DAC at half gain or swapped inputs passed code_error_lsb,
       and it took 0.9 V when the common mode was missing.
     - hides a fault
     - convert fails on a slope of zero or below or one more than 10 % off 1024 codes per 2.4 V,
       and reads every corner setting without a default.
     - ``tests/test_linearity.py`` and ``tests/test_convert.py``.
   * - R3-6
     - The spectrum took the largest bin as the signal, so a bench at another coherent bin passed.
     - hides a fault
     - The signal must lie in bin 31 of 64, given on the post command.
     - ``tests/test_spectrum.py``, with a coherent record at bin 29 that fails against 31.
   * - R3-7
     - switch_ron and top_load started their worst at 0 and kept the larger, so a NaN or a negative
       result printed 0, which met the limit.
     - hides a fault
     - Both start from the first value and quit with an error on any value that is not finite and
       positive.
     - Rows ``switch_ron`` and ``top_parasitic``; a forced negative and a forced NaN each failed
       the run.
   * - R3-8
     - The offset test gave the same difference whether the code subtracted or added the two
       residuals, and read_codes and the loop's worst of A and B had no test.
     - untested code
     - A same-sign pair, a read_codes test (bit order, valid edge, count, open pulse, missing
       file) and the worst of two in both orders.
     - ``tests/test_offset.py``, ``tests/test_convert.py`` and ``tests/test_loop.py``.
   * - R3-9
     - The whole ``signoff run`` took 242 CPU minutes, 76 % of them in the 60 hold runs, which
       is over the time a 2-core CI machine has.
     - blocks landing
     - The hold bench runs 574 cycles in place of 770 with the trapezoidal method and the KLU
       solver, which read the same figures as gear to 0.0001 mV at tt and ss_cold, and its steps
       may grow to 5 ns between events. The power bench and the converter decks also use KLU (the
       same power to 0.001 uW), the converter benches' calibration pre-run takes 100 updates with
       steps of up to 2 ns, and the sampler bench's step ceiling is 1 ns in place of 0.2 ns.
     - The user and system time of each ``signoff run`` that ``.ci/run`` prints, given in the README
       with the run that made it. Not met: with the extracted core the CI run of 2026-12-24 08:02
       UTC used 180.2 minutes of user CPU, 7749 s of it in the 60 hold runs, and the excess stands
       in the open items.
   * - R3-10
     - ``make convert``, tried as a new user would, printed no codes and ended in an error, because
       signoff sim exits non-zero while model_agreement is not printed yet.
     - misleads users
     - It prints each level with its code and the figures, and succeeds when the bench's own run
       finished with a code error printed. A failed conversion still fails.
     - ``make convert`` on the final tree: codes 34 to 989, 0.607 LSB, exit 0.

Change to the calibration pair and pump
---------------------------------------

The drawn core departs from the architecture in one place. The architecture gives each comparator a
calibration pair four times smaller than its main pair, with a pump whose fine step comes from its
smallest switched node. Drawn that way, the wiring on the switched nodes made the fine step twelve
times its budget. The pump now shares charge from drawn capacitors (4 fF fine and 20 fF coarse,
about 2.3 fF of wiring each) onto 10 pF calibration nodes, and the calibration pair is a
regular-Vt 0.84/0.8 um pair with a gain of 0.085 to 0.13 mV of offset per mV of calp - caln. The
pins, the timing, the two-speed sign-sign loop and the reset to vref are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Effect
     - Figure
     - Where it stands
   * - Fine step, input-referred, against the calibration budget's 0.10 to 0.12 mV
     - 0.117 mV at ss_hot to 0.198 mV at ff_cold with +-22 mV injected, extracted hold
     - Over the budget at every corner but ss_hot. The window between a reach of at least 35 mV at
       ss_hot and a coarse step inside the gain check's range at ff_cold sets it. Its effect on
       SNDR and on the steady-state offset is for the model to show (open item fine_step).
   * - Core area
     - 18851 um2 against 14340 um2
     - The 10 pF capacitors take most of it.
   * - Reset of 10 pF from ground within eight cycles (DR2)
     - 1.199 V at ss_cold with 8 um reset switches
     - Covered by every hold run, which starts with the calibration nodes at ground.

The independent review that a change to the architecture needs follows.

Review of the calibration pair and pump change
----------------------------------------------

This review read the specification, the architecture and its design review, this document, Design
failures, the comparator, pump and core netlists, the hold bench, the offset measurement, both
sign-off files, the open items and the README. At commit 894b4cc on the extracted core it ran the
noise bench at ss_hot (2026-12-23 23:38 UTC) and the hold bench at ss_hot with +35 mV and -35 mV
injected and no mismatch samples (23:38 to 23:43 UTC), and it took DC operating points of the
calibration pair against the main pair, each with its own tail, drains at 0.75 vdd and schematic
devices, at the five corners (23:39 and 23:46 UTC). Figures marked (this review) come from those
runs, and the others from the extracted hold runs with +-22 mV of the previous section.

.. list-table::
   :header-rows: 1
   :widths: 6 34 32 28

   * - ID
     - Fault or risk
     - Consequence
     - Covered by
   * - R4-1
     - The +-22 mV injected cases were sized for the plan's +-25 mV reach, not for five times the
       7 mV raw sigma that cal_reach assumes. With +-35 mV injected at ss_hot (this review) both
       comparators still cancel the offset within 200 updates, to residuals of 0.021 to 0.146 mV
       and a difference of 0.083 mV for either sign. At that balance calp - caln is 0.38 to
       0.41 V, and the calibration path's gain, where the run could read it, has fallen to 0.046
       to 0.061 mV per mV.
     - Reach at five sigma is met at ss_hot, with an estimated 4 mV to spare. cal_reach does not
       measure it. The row multiplies the update counts by the steps at the calibrated point, so
       the same -35 mV run reads 28.5 and 31.9 mV, under the row's 35 mV, for comparators that
       have just cancelled 34.5 and 36.5 mV, while a comparator near zero reads 42.7 mV or more.
       A mismatch sample with a large raw offset can fail the row although it calibrates.
     - ``make reach`` runs hold at the five corners with +-35 mV injected. With the pump of R4-4
       every run cancels the offset, to residuals of 0.021 to 0.229 mV and a difference of
       0.083 mV, while cal_reach's own figure in the same runs reads 22.95 to 76.31 mV
       (2026-12-24 00:21 to 00:27 UTC, commit 9634b10). The row ``cal_reach`` stays as the
       estimate from the steps at the calibrated point, and its text says so.
   * - R4-2
     - The hold bench's forced updates always move calp - caln down, which for a positive raw
       offset is away from the balance, where the gain is lowest. With +35 mV injected at ss_hot
       (this review) the forced updates moved A's threshold by about 1.8 mV and left B's below
       1.77 mV, where the gain ramp starts, so the offset measurement quit with "the ramp from
       1.773 to 8.337 mV has no flip".
     - The run printed no figure, although both comparators had calibrated (residuals 0.063 and
       0.146 mV, read from the same waveform file). A mismatch sample near five sigma on the
       positive side would leave residual_offset, offset_difference, cal_droop and cal_reach
       unmeasured, so they fail. Failing is right for a check that cannot run, but the fault lies
       in the bench, not in the design.
     - The gain ramp now starts at 0 mV in place of 1.5 mV. The same +35 mV run at ss_hot then
       reads residuals of 0.063 and 0.146 mV and a coarse step of 0.18 to 0.20 mV (hold, ss_hot,
       2026-12-23 23:58 UTC), and the +-22 mV runs at tt read the same residuals as before with
       steps within 2 %. ``tests/test_offset.py`` still has no case with a compressed gain.
   * - R4-3
     - The input-referred fine step is 0.117 mV (ss_hot) to 0.198 mV (ff_cold) with +-22 mV, and
       0.068 to 0.076 mV at ss_hot with -35 mV (this review), a spread of 2.9 against the
       calibration budget's 0.10 to 0.12 mV. The coarse step in the -35 mV run is 0.254 to
       0.285 mV against about 0.5 mV. No fixed capacitor ratio can hold the step inside the
       budget while the pair's gain moves this much (R4-5).
     - With a 0.2 mV step the dither line of the error budget grows from 0.20 to about 0.29 mV
       rms (DR4), and the total from 0.94 to 0.96 mV, 57.9 dB by the architecture's own sum in
       place of 58.1 dB. The offset difference of 0.417 mV misses the 0.4 mV stretch. A step
       below 0.10 mV only slows the tracking, which costs nothing while the droop stays near
       1e-4 mV.
     - The model runs with the pump's own fine step at every corner, 0.145 to 0.200 mV, and rows
       ``sndr`` and ``model_steady_state`` hold its effect (59.96 dB and 0.195 mV at worst).
   * - R4-4
     - Every update shares a node precharged to avdd onto one calibration node and a node
       precharged to vss onto the other. The common mode therefore moves by r (avdd/2 - CM)
       whichever way the decision goes, with r about 7.5e-4 for a fine step. In service the
       nodes leave the 1.2 V reset level for about avdd/2 (0.855 V at 1.71 V), with a time
       constant of about 1000 to 1300 updates, 0.4 to 0.5 ms at one update every 400 ns. The hold
       bench stops after 200 updates, near 1.1 V. This follows from the pump netlist by hand.
     - At 0.855 V the regular-Vt pair's transconductance is 0.46 (ss_cold) to 0.62 (ss_hot) of
       its value at 1.2 V, and at those two corners a static correction of 35 mV needs 0.82 to
       0.85 V of calp - caln in place of 0.30 to 0.34 V (DC check, this review). The transfer stays monotonic up to 61
       to 67 mV at 1.7 V, so the loop keeps a balance, but no bench measures the gain, steps,
       reach or noise at the common mode where the loop spends its life. The hold, noise,
       core_decision and converter benches all run the calibration nodes at 1.1 to 1.2 V. A
       low-Vt pair has more room below 1.2 V than the new pair.
     - The pump's up nodes now carry twice the down nodes' capacitance (fine 1.6 um against
       0.4 um, coarse 8.2 um against 4.7 um), so that the common mode rests near 2/3 avdd. In hold
       at tt with +22 mV injected the common mode of each comparator moved by -4.7 mV over the 80
       coarse updates and by +2.8 mV over the 120 fine ones, against -43.7 and -17.4 mV before
       (2026-12-24 00:05 UTC, ngspice on the hold deck with the four calibration nodes written
       out). Over 10240 updates at one update per 400 ns the model keeps the common mode between
       1.171 and 1.282 V over the five corners, inside the 0.9 to 1.5 V where it measures the
       calibration gain, and scales each step by that gain.
   * - R4-5
     - The plan made the calibration pair a quarter-width copy of the main pair at its length,
       so that its gain would follow the main pair over the corners. The regular-Vt 0.84/0.8 um
       pair does not. Its gain near the balance is 0.085 to 0.13 over the five corners with
       +-22 mV and 0.046 to 0.061 at ss_hot with +-35 mV (this review), while the static
       transconductance ratio at 1.2 V spans only 0.113 to 0.130 (DC check, this review).
     - The steps, the reach and the loop bench's 40 mV start (4.4 to 4.6 mV at the input) depend
       on the corner and on each comparator's own raw offset. This is the cause of R4-1 and R4-3
       and needs no change of its own.
     - The hold bench measures the gain in every run but prints it only in its log. No row holds
       it.
   * - R4-6
     - The calibration pair and its tail add noise to the first stage.
     - The noise bench reads 0.2955 mV at ss_hot on the extracted core (this review), under the
       0.5 mV design target and half the 0.6 mV row. With about 0.11 of the main pair's
       transconductance, the calibration pair adds roughly a tenth to the noise power, 5 % to the
       rms. The bench holds both calibration nodes at vref, and at 0.855 V the pair carries 0.38
       of that current (DC check, this review), so its share falls in service. A pair steered by
       a five-sigma offset was not measured. No change is needed.
     - Row ``comparator_noise``.
   * - R4-7
     - The reset switches are low-Vt 8/0.5 um p-channel devices, not the long-channel regular-Vt
       switches that DR6 names. The share switches are regular Vt at 0.5 um.
     - With 10 pF a node the droop over 400 ns is at most 1.3e-4 mV at the five corners and
       2.3e-4 mV at ss_hot with -35 mV injected (this review), against 0.025 mV. When off, the
       reset switches' gates sit about 0.4 V or more beyond both terminals at 1.71 V, and further
       once the common mode falls (R4-4). No change is needed, but the fix column of DR6 is
       inexact for the reset switches.
     - Row ``cal_droop`` at every corner with 10 mismatch samples, and rows ``residual_offset``
       and ``offset_difference`` at ff_hot.
   * - R4-8
     - The calibration pair's drains swing by the supply at every firing, and the pump's share
       switches inject charge onto the calibration nodes.
     - About 0.3 fF of gate overlap couples roughly 0.05 mV onto each 10 pF node per firing. That
       is common mode, returns at reset and is under 0.01 mV at the input. The top plates still
       see only the main pair, which the change left as it was. Every update uses one n-channel
       and one p-channel share switch, one on each node, so their injection adds to both halves
       of the step alike. No change is needed.
     - Rows ``residual_offset`` and ``offset_difference``, whose hold keeps both comparators
       firing. The main pair's kick on the shorted plates is held by row ``short_kick``.
   * - R4-9
     - The core grows from 14340 to 18851 um2, 31 % more, most of it in the four 10 pF
       capacitors of 1300 um2 of gate each.
     - The architecture sets no area budget, and the later time-interleaved pair doubles the
       figure. No change is needed.
     - ``cmp_core.area_um2`` from the core's own configuration, and the open item datasheet.
   * - R4-10
     - cal_reach holds the reach to 35 mV, five times a 7 mV sigma, but raw_offset_sigma_a and
       raw_offset_sigma_b, which report that sigma, are stretch rows. The raw ramp also steps by
       4 mV a firing (80 mV over 20 firings), so each raw offset is read to +-2 mV.
     - If the raw sigma grew past 7 mV, the specification's condition of a reach of at least five
       sigma would fail with every row met. The last recorded raw offsets, 6.4 to 6.8 mV rms on
       the schematic (Design failures, Top-plate parasitic over its budget), leave little margin.
     - Rows ``raw_offset_sigma_a`` and ``raw_offset_sigma_b`` now hold the sigma to 7 mV. The
       raw ramp's 4 mV resolution was left as it was, and R5-2 below resolves it.
   * - R4-11
     - The README said that the second pair is four times smaller than the main pair, which is
       now corrected. It still says that the converter benches simulate the core's schematic
       because the extracted steps are twelve times too large, and its results table and the
       paragraph below it give figures from before the pump change (the -22 mV case at 0.65 to
       0.73 mV, cal_reach at 57 to 67 mV on the schematic, short_residue at 0.056 mV, a fine step
       of 1.43 to 1.47 mV, noise at 0.308 mV). Its block table calls cmp_core the block to be
       drawn, and the comparator netlist gives 0.34 mV of noise at ss_hot. The specification's
       "four times smaller" and the architecture's "same length at a quarter of its width" now
       hold only by gate area (0.67 against 2.5 um2, 3.7 times), not by W/L (9.5 times) or by
       gain.
     - A reader takes stale figures for the state of the design.
     - Not covered yet. No check reads the documents.

Review of the drawn core
------------------------

A review of the drawn core at commit 3ca6d01 read the landed circuits, benches and scripts and ran
the landed benches with other inputs. It found three faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - A saturated conversion leaves the top plates apart by the excess, and the short cannot
       settle it before the calibrating firing at ss_cold. After +-1.5 V the firing saw 1.78 mV of
       residue and 1.63 mV of kick, after +-1.25 V 0.57 and 0.49 mV (extracted core), against
       0.05 and 0.2 mV. The +1.5 to +2.4 % gain error makes an input of +-1.2 V saturate already.
       A sustained over-range input walks each comparator's threshold to the residue, and a
       clipped sine pushes A and B apart.
     - fatal to residual offset in service
     - No pump moves after a conversion at code 0 or 1023, because only such a conversion can
       leave more than one LSB on the plates. The comparator still fires and its decision is
       dropped, so that every conversion loads the plates, the supplies and the clocks alike. A
       skipped update does not count toward the 80 coarse ones, so that the coarse window keeps
       its 80 steps and the reach is unchanged.
     - Row ``saturated_updates``: the convert bench's warm-up conversions at +1.5 V and then
       -1.5 V calibrate A and then B, and no pump pulse may follow either, at every corner. At
       ss_cold those firings saw 1.781 and -1.778 mV and moved no pump (2026-12-24 15:05 UTC,
       commit b1a59c4). The controller of commit 3ca6d01 in the same bench at tt gave 2 pulses
       and failed the row (15:10 UTC). Rows ``short_residue`` and ``short_kick`` are now read
       over the firings that reach a pump. The logic bench checks that no pump pulse follows a
       conversion at 0 or 1023 of either sign on either comparator, including a run of them
       across the end of the coarse window, and that each comparator still takes exactly 80
       coarse updates.
   * - R5-2
     - The hold bench's raw ramp spanned 80 mV in 20 decisions of each comparator, so
       offset_before_cal, raw_offset_sigma_a and raw_offset_sigma_b read on a 4 mV grid. Sample 1
       read the same raw offsets, -5.4934 and +0.5066 mV, at tt and at ss_cold.
     - wrong figures (reported)
     - In the same 40 cycles, each comparator's decisions drive a successive-approximation
       search of the bench's input, ahead of its 50 ohm sources. The search starts at 0 mV with
       a 12 mV step that shrinks by 0.7 a firing, so that an early wrong decision can still be
       corrected. Its 20 decisions reach +-39.95 mV and end on a 0.02 mV step. The reader gives
       each raw offset with the bracket between the largest input that decided low and the
       smallest that decided high. On the hold bench at tt, sample 1 now reads -3.439 and
       +2.238 mV, each within a bracket of 0.013 mV, and the residuals, steps, droop and reach
       moved by at most 0.004 mV (2026-12-24 15:20 UTC, commit bcbf8bd).
     - Row ``raw_resolution``: the wider bracket of A and B, at most 1 mV, at every corner with
       10 mismatch samples. In the CI run of 2026-12-24 15:34 UTC (commit 5f81fe8) the brackets
       were 0.008 to 0.097 mV, and the raw offset sigma was 4.98 to 5.11 mV for A and 6.06 to
       6.46 mV for B over the five corners.
   * - R5-3
     - The README's one-bench command failed on a fresh clone, because nothing had drawn the
       core's layout. ``make check`` ran four benches at a time on any machine, about 50 minutes
       of wall time on eight cores.
     - misleads users
     - ``make bench BENCH=hold CORNER=tt`` builds the controller and the layout and runs one bench
       at one corner. ``make check`` runs one bench a core. The comparator netlist's comments
       now give the measured raw offset sigma.
     - ``make bench BENCH=short CORNER=tt`` on a fresh clone of commit b1a59c4 built the
       controller and the layout and ran the bench, exit 0 (2026-12-24, about 15:25 UTC). The
       README gives the wall time of the CI run.

Review of the over-range change
-------------------------------

The fix of R5-1 changes the architecture's calibration cycle, so it was reviewed by a reviewer who
had no part in it. The review read the specification, the architecture and its design review,
this document, the README, the controller and its logic bench, the converter bench and the pump,
short and clock driver netlists. It ran the logic bench with four mutated controllers (ignoring
the last decision, taking the flag from the data register, counting skipped updates, skipping at
1023 only), each of which failed it. It ran the converter deck once at ss_cold on the extracted
core with conversions at +1.5, -1.5, -1.178, -1.174, +1.174 and +1.178 V, from the calibrated
state of the ss_cold convert run of 2026-12-24 15:05 UTC, and the pump's schematic alone at ff_hot
for 1 ms with no pump pulse, from three states of the calibration nodes. The remaining cases were
worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - A conversion just inside full scale still moves a pump, and its calibrating firing sees a
       kick over the 0.2 mV of ``short_kick``. The mean kick follows the input level at about
       0.17 mV per volt at ss_cold. At -1.178 V (code 1) it was 0.207 mV, at -1.174 V (code 3)
       0.204 mV, at +1.174 V (code 1020) 0.1995 mV, and +1.178 V (code 1021) left 0.041 mV of
       residue. The convert bench's levels end at +-1.1 V (codes 35 to 988, 0.191 mV).
     - costs margin
     - None yet. Over the changes since commit f3caaed (the clock pair as finally sized, the
       22 pF capacitors, the longer coarse capacitors and the controller's new registers), which
       no run separates, the same levels on the extracted core at ss_cold came to read 0.1954 mV
       at -1.178 V (code 1, residue +0.0086 mV), 0.1916 mV at -1.174 V (code 3), 0.1871 mV at
       +1.174 V (code 1020) and 0.1503 mV at +1.178 V (code 1021, where 0.038 mV of residue
       opposed the kick) (converter deck with these levels and +-1.1 and +-0.5 V, 2026-12-25
       02:21 to 02:34 UTC, the tree of commit 6462151 with those levels). The residue depends on
       where the input falls within its LSB and can take the last codes over the limit (R9-1).
     - Open item ``short_kick_full_scale``. Row ``short_kick`` at every corner judges the
       firings after codes 5 to 9 from either end, one end on each comparator (R9-2).
   * - R6-2
     - While every conversion saturates, no update holds the calibration, and its nodes drift by
       leakage with no limit in time. At ff_hot, with calp at 1.40 V and caln at 1.00 V (the
       balance of a 35 mV raw offset, R4-1), calp - caln fell by 7.2 mV in 1 ms, 0.33 to 0.94 mV
       at the input at the calibration pair's gain of 0.046 to 0.13. The low-Vt reset switch leaks
       because its gate is only 0.31 V above calp. With the nodes 10 mV apart near 1.2 V the drift
       was 0.011 mV in 1 ms. The hold bench's 400 ns cannot show it.
     - costs margin, fatal to residual offset after 0.5 to 1.5 ms of over-range on a comparator
       five sigma off at ff_hot
     - The reset switches are regular Vt at 66/0.18 um, each drawn as four fingers around two
       shared drains so that their junctions barely lift the common mode (Design failures, Reset
       switch leaking the calibration at fast and hot, Reset switch junctions lifting the
       calibration common mode). The drift bench holds both comparators at this case for 1 ms and
       refers the drift to the input through the first stage's currents. It reads 0.004 to
       0.026 mV in 1 ms at the five corners, against 0.78 mV at ff_hot with the low-Vt switches
       (2026-12-24 23:30 UTC, commit 731aa84, and the same bench on commit f3caaed). After the
       input returns, the calibration recovers by one fine step every 400 ns.
     - Row ``overrange_drift`` (drift bench, every corner).
   * - R6-3
     - The converter bench passed a run in which only one warm-up conversion saturated, which
       would leave one comparator and one sign untested.
     - hides a fault
     - The bench fails unless the warm-up codes are 1023 and then 0.
     - Tests of ``check_warmup`` in the converter bench's tests.
   * - R6-4
     - The README and the sign-off file cite R5-1, which this document did not hold yet.
     - misleads users
     - Section Review of the drawn core above.
     - Not covered. No check reads the documents.
   * - R6-5
     - The README said that ``make check`` runs four benches at a time. The second warm-up
       conversion lengthens the converter's transient from 129 to 142 cycles, about 1.5 minutes
       more CPU a CI run.
     - misleads users
     - The README gives the CPU time and the bench times of the CI run after this change.
     - The CI run's CPU time in the README.

The review found the controller itself sound. The saturation flag comes from the decisions, which
hold from 11.5 T until they clear at 0.5 T of the next conversion, so the coarse count at 12 T and
the pump gate at 12.5 T see the same code. A reset at release or in the middle of a conversion
gives no pump pulse. The skip can be fooled only when the excess over full scale is below the
offset of the comparator that took the last decision, and then the residue is no larger than that
offset, as in any conversion. A clipped sine near Nyquist, worked by hand at 1.3 V and 0.4844 and
0.499 of the sample rate, makes a comparator miss at most 5 or 72 updates in a row (2 to 29 us).

Review of the model and the routed controller
---------------------------------------------

The model, its bench, the routed controller, its delay file, the controller bench around the
model and the planted faults were reviewed by a reviewer who had no part in them. The review read
the specification, the architecture and its design review, and the code. It ran the model bench at
tt and ff_cold, the flow, OpenROAD on the routed design with four other kit Liberty files, the
model's pump deck with its coarse edge moved, and the logic bench on a controller that takes its
saturation flag from the nine capacitor bits only (which failed five checks). The four findings
are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7-1
     - The flow timed its slow corner at 100 C only. At 1.60 V the kit's cells are slower cold,
       and with ss_n40C_1v60 the routed controller's worst setup slack was -0.238 ns (coarse_b,
       2.188 ns against its 2.0 ns budget), and the DAC controls took 2.45 ns against 2.4 ns.
     - wrong figure, fatal to ``logic_setup_slack``
     - ss_n40C_1v60 is now a third corner of the flow's repair and of the flow bench. The
       registers hang from two clock buffers on the clock port instead of a two-level tree, the
       coarse flags come from reset flip-flops, and every gated output pairs two registers of its
       own. The worst setup slack is 0.190 ns at ss_n40C_1v60, 0.374 ns at ss_100C_1v60 and
       1.340 ns at ff_n40C_1v95 (flow bench, flow run of 2026-12-24 23:20 UTC at commit 6ac8786).
     - Row ``logic_setup_slack`` at all three Liberty corners.
   * - R7-2
     - ``model_steady_state`` holds the rms of the loop's offset to 0.5 mV. In the same run the
       largest offset reached 0.71 mV at tt, and the largest difference of A and B 0.87 mV at tt
       and 1.07 mV at ff_cold, against 0.7 mV.
     - misleads
     - The model bench prints the peak offset and the peak difference over the second half of its
       steady-state run, held to 0.5 and 0.7 mV by two new rows. Both missed at every corner with
       the pump's 0.145 to 0.200 mV fine step. The calibration capacitors are now 22 pF in place
       of 10 pF, with the coarse capacitors scaled to keep the coarse step, which brings the fine
       step to 0.071 to 0.097 mV, below the calibration budget's 0.10 to 0.12 mV. The peaks are
       then 0.36 to 0.47 mV and 0.48 to 0.64 mV at the five corners (model, 2026-12-24 23:28 to
       23:32 UTC, circuits of commit 731aa84).
     - Rows ``model_steady_peak`` and ``model_steady_difference_peak``.
   * - R7-3
     - The model's pump deck dropped both coarse flags at one instant, inside comparator B's last
       coarse pump pulse, which read B's coarse step 2.2 % low.
     - wrong figure (small)
     - Each coarse flag now falls a quarter cycle before its own comparator's first fine firing,
       and the reader refuses steps of one kind that spread by more than 5 %.
     - Test of the model's pump reader with a step cut short.
   * - R7-4
     - The delay file held one table a process, so ss_cold ran with 100 C delays and ff_hot with
       -40 C, 1.95 V delays, 10 to 25 % off.
     - costs margin
     - The delay file holds one table a corner, from ss_n40C_1v60 for ss_cold and ff_100C_1v65 for
       ff_hot.
     - Tests of the delay file for every corner; convert and loop at every corner.

Review of the clock pair, the smaller fine step and the controller's registers
-----------------------------------------------------------------------------

The comparator clock pair in the clock driver, the pump with 22 pF calibration capacitors and
regular-Vt reset switches (which takes the fine step below the calibration budget's 0.10 to
0.12 mV), the controller's new output registers and clock tree, and the looser solver tolerances
were reviewed by a reviewer who had no part in them. The review read the specification, the
architecture, this document, the datasheet and the changes against commit f3caaed. It ran the hold
bench at ss_hot with 25, 32 and 35 mV injected either way, at ff_hot with 35 mV and at tt, ss_cold
and ff_cold with -35 mV, the hold bench at ff_hot at both truncation tolerances, the drift deck
lengthened to 10 ms, 100 ms and 1 s, the loop bench at ss_cold, the model at ss_hot and ff_hot, a
deck of the clock driver with both comparators swept over the controller's skew, the pump's reset
from ground at ss_cold, and the logic and reset benches (2026-12-25 00:10 to 00:40 UTC, commit
9e4c996). It walked the controller's reset, first firing, handover, calibrating firing, pump
pulse and over-range sequences through the pair by hand and found no wrong or missing clock. The
converter was not run, nor the sampler at ss_cold, the switching stress or the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8-1
     - With the 22 pF capacitors the calibration no longer cancels 35 mV, five times the raw
       offset sigma that raw_offset_sigma_a and raw_offset_sigma_b allow, at ss_hot: with -35 mV
       injected the hold bench found no flip within +-1.9 mV after 200 updates, and with +35 mV
       it left 0.90 and 0.98 mV. At that balance the coarse step is 0.18 to 0.21 mV, and calp -
       caln was still moving at the end of the fine phase. ``cal_reach``, which estimates the
       reach from the steps at the calibrated point, still read 40.45 mV.
     - costs margin, hides a fault
     - The coarse capacitors are a third longer (p-channel 0.84/16 um, low-Vt n-channel
       0.84/8 um), which leaves 0.27 to 0.35 mV with -35 mV injected and 0.10 to 0.19 mV with
       +35 mV at ss_hot, and keeps the gain check in range at ff_cold (hold, 2026-12-25 00:46 to
       00:54 UTC, commit 9e4c996 with the longer capacitors). At 0.84/17.5 and 0.84/8.7 um the
       -35 mV case left 0.10 mV, but the gain check's forced updates at ff_cold ran out of its
       8.5 mV range.
     - ``make reach`` (outside CI): 35 mV either way cancelled to 0.35 mV or less at the five
       corners, worst at ss_hot (2026-12-25 00:55 to 01:02 UTC, commit aeaf41e). Rows
       cal_inject_pos and cal_inject_neg hold the 22 mV cases in CI.
   * - R8-2
     - The drift row bounds 1 ms only. At ff_hot the lengthened drift deck read 0.0090 mV after
       1 ms, 0.088 mV after 10 ms, 1.1 mV after 100 ms and 25.5 mV after 1 s, A and B moving
       apart. At that balance the fine step is 0.032 to 0.039 mV, so 1 s of over-range takes
       about 700 updates (0.3 ms) to recover, with codes up to 11 LSB off meanwhile. The README
       said that the calibration holds.
     - misleads
     - The README and datasheet give the drift over 1 ms to 1 s and the recovery time.
     - Not covered in CI beyond 1 ms (row ``overrange_drift``).
   * - R8-3
     - The datasheet still gave the earlier fine step, reach, drift, calibration capacitors and
       controller slack, and open items that are closed.
     - misleads
     - The datasheet is rewritten from the CI run of this change.
     - Not covered. No check reads the documents.
   * - R8-4
     - The fine step was quoted from the model's pump run on the schematic (0.071 to 0.097 mV),
       while the hold bench on the extracted core reads 0.051 to 0.095 mV near balance and 0.026
       to 0.039 mV at the balance of a 35 mV raw offset.
     - misleads
     - The README and the drift row quote the extracted figures. The model keeps the schematic
       pump's step, which is larger and so keeps its steady-state peaks on the safe side.
     - Rows ``model_steady_peak`` and ``model_steady_difference_peak``; hold's fine_step_mv.
   * - R8-5
     - The clock pair keeps its lag only for controller skews under about 100 ps. At ss_cold,
       with Y's input falling 0, 35, 100, 150, 300 and 1000 ps after X's input rises, Y's clock
       fell +47, +40, +18, +5, -64 and -459 ps after X's rose, and with 300 ps of overlap clk_a
       showed a runt of 0.21 V (0.59 V at ff_cold). The routed skews are 9 to 81 ps, which gave
       21 to 42 ps and no runt. The failure note said that the edges leave together whatever
       the delays.
     - misleads
     - The note, the README and the driver's comment give the 100 ps bound. The controller's
       comparator clocks come from two matched flip-flops with equal loads.
     - Converter bench at every corner with the routed delays.
   * - R8-6
     - No minimum reset width was given, while the datasheet says that the calibration nodes
       start at vref. From ground at ss_cold the nodes reach 0.71, 0.98 and 1.198 V after 2, 4
       and 8 cycles.
     - misleads
     - The datasheet asks for rst_n low for at least 8 clock cycles.
     - The hold bench resets for 8 cycles.

The review found the truncation tolerance sound: at ff_hot with 22 mV injected the hold bench read
the same residuals, steps, reach and droop to four digits at 7 and at 20, with the raw offsets
0.06 to 0.08 mV apart. The controller passed the logic and reset benches, never drives both
comparator clocks high, and ends each pump pulse about 0.3 ns after its comparator clock's
controller edge at ss_cold, so the pair cannot cut a pulse short.

Change to the converter bench's levels
--------------------------------------

The architecture's convert bench converts eight DC levels evenly spaced over +-1.1 V, which keeps
them clear of clipping (DR3) but leaves the calibrating firings after the last 35 codes at either
end unjudged (R6-1). The bench now spaces its eight levels evenly over +-1.16 V, the bound of the
architecture's usable range, and fails when any of them reads code 0 or 1023. On the extracted
core the level at -1.16 V reads code 7 at tt, 9 at ss_hot and ss_cold and 5 at ff_cold and ff_hot,
and +1.16 V reads 1016, 1014, 1014, 1017 and 1018, so no level clips at any corner and a gain up
to about 0.8 % above the fast corners' still leaves code 1 or more. With these levels the worst
code error was 0.548 LSB, the model agreement 1 LSB, the short residue 0.035 mV (ff_cold) and
the short kick 0.187 mV (ss_cold) (convert at the five corners, 2026-12-25 02:03 to 02:40 UTC,
the tree of commit 6462151 with these levels). Levels at +-1.178 V would read about code 0 at the fast
corners, where the calibrating firing moves no pump and would be judged by nothing. The
conversions and their cost are unchanged.

Review of the converter bench's levels
--------------------------------------

The change to the converter bench's levels was reviewed, against its parent commit 6462151, by a
reviewer who had no part in it. The review read the specification, the architecture (its convert
bench row and top-plate budget), the architecture's design review (DR3, R5-1), Known here, and in
the project the rows DR3, R5-1 and R6-1 and the section above, the converter bench, the linearity
code, the converter bench's tests, both sign-off configurations (rows convert, convert_tt,
gain_error, model_agreement, short_residue, short_kick and saturated_updates), the open items,
the README, the datasheet's full-scale and open-item parts, and the Design failures notes on the
calibrating kick. It read the logs of the runs that the change cites. It ran one simulation: the
convert bench at ss_cold on the extracted core, one thread, no mismatch samples, on the tree of
commit 469b3b9 with the eight levels replaced by +1.179, -1.178, +1.178, +1.179, -1.176, -1.176,
-1.178 and +1.1775 V, so that comparator A calibrates after the first, third, fifth and seventh
and B after the others (2026-12-25 02:45 to 03:01 UTC). It read codes 1022, 1, 1022, 1022, 2, 2,
1 and 1021. The clipping margins under a larger gain were worked by hand with the bench's own
best-fit code. In the cited runs no level clipped, the kick at +-1.16 V was largest at ss_cold
(0.1867 mV, against 0.0975 mV at ff_cold and less at the other corners), and neither code error
nor model agreement grew toward the ends. No other corner, mismatch sample, test or sign-off run
was run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9-1
     - R6-1 was closed on row readings that contain the short's residue as well as the kick.
       With the residue taken out, the kick at ss_cold is 0.1855 to 0.1881 mV at codes 1, 2 and
       1022 on both comparators and 1021 on B (the review's run), and the row adds the residue
       with its sign. The residue depends on where the input lies within its LSB. It ran from
       -0.0159 to +0.0325 mV in the review's run and reached +0.0382 mV at +1.178 V (code 1021,
       run of 02:21 UTC). B read 0.1553 mV at +1.1775 V, where +0.0325 mV of residue opposed the
       kick, and A read 0.1955 mV at +1.178 V, where -0.0100 mV added to it. The largest residue
       seen, at the top of code 1's LSB where it adds to the kick, would give a calibrating bias
       of about 0.22 mV (estimate from these runs).
     - costs margin
     - None built. R6-1 and its open item stay open. The kick near full scale could be judged
       with levels stepped across one LSB at codes 1 to 2 and 1021 to 1022, or printed with the
       residue removed and held with the largest residue that ``short_residue`` allows. Either
       way the margin under 0.2 mV at ss_cold (about 0.012 mV by kick alone) must also cover
       mismatch, which no converter run includes.
     - Open item ``short_kick_full_scale``.
   * - R9-2
     - CI judges less of the range than R6-1 and the README said. At ss_cold and ss_hot the
       +-1.16 V levels read codes 9 and 1014, so the firings after codes 1 to 8 and 1015 to 1022
       are not converted, and each end is judged on one comparator only (A after -1.16 V and B
       after +1.16 V). At ss_cold the row read 0.1867 mV at code 9, while code 1 read 0.1954 and
       0.1957 mV on A and B, so a rise of the kick between 2.2 % and 7.1 % fails at code 1 and
       still passes CI. The residue also makes the row's reading follow where each level falls
       within its LSB: a gain change of 0.1 % moves the level at code 9 by about half an LSB and
       can change the reading by up to about 0.03 mV either way.
     - hides a fault
     - The documents give the codes left out at each corner: below code 5 at the fast corners, 7
       at tt and 9 at the slow corners, and above codes 1014 to 1018. Placing each end level from
       the corner's own attenuation at codes 1 to 2 and 1021 to 1022 and converting each end on
       both comparators is not built.
     - Open item ``short_kick_full_scale``.
   * - R9-3
     - The bench did not fail when one of its eight levels saturated. A saturated level is left
       out of ``short_residue`` and ``short_kick`` and moves no pump, so ``saturated_updates``
       stays 0. At ff_hot (codes 5 to 1018, gain error 2.379 %), a gain 1.0 to 1.8 % above the
       run's puts both +-1.16 V levels at 0 and 1023, while the best fit reads a code error of
       0.46 to 1.99 LSB and ``convert`` passes (hand calculation with the bench's best-fit code on
       the run's codes). ``short_kick`` would then judge only +-0.83 V.
     - hides a fault
     - The converter bench fails, naming the level and its code, when any of the eight levels
       reads 0 or 1023, and prints the nearest level's distance in codes from the ends.
     - The converter bench's tests (a level at code 0 and at 1023) and ``convert`` at every
       corner.
   * - R9-4
     - The documents stated the change's evidence inexactly. DR3's fix still said that the eight
       levels lie within +-1.1 V, and its cover that model agreement was met at tt only. R6-1's
       fix credited the comparator clock pair, while the open item that the change removed had
       recorded 0.206 and 0.202 mV at codes 1 and 3 with the pair. The drop to 0.1954 and
       0.1916 mV came with the pair's final sizing, the 22 pF capacitors, the longer coarse
       capacitors and the new controller registers, with no run that separates them. R6-1 gave
       0.1503 mV at code 1021 without saying that 0.038 mV of residue opposed the kick there.
     - misleads
     - DR3 and R6-1 are rewritten with the levels at +-1.16 V, the model agreement at every
       corner, the changes credited together, and the kick and residue apart.
     - Not covered. No check reads the documents.

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ff_hot one of two mismatch samples drifted 0.147 mV in 1 ms (drift bench), and
       scola_analog at ss_hot gave 60.2 dB SFDR through 500 ohm.
     - misleads
     - Documents state nominal-device drift and 50 ohm sources.
     - Not covered.
