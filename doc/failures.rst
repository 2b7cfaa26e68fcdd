Design failures
===============

Each failure met while designing SCOLA, with its cause and the fix. The newest is at the end.

Inverter delay table read past the end of the run
   The delay table of ``tools/gmid.py`` gave no value for the 320 fF load, because the output had not
   crossed mid-supply before the input pulse ended. The pulse was lengthened to cover the slowest
   size and load at ss_hot.

DAC settling measured from the wrong starting level
   With ``uic`` the settling bench started the top plate from 0 V instead of the common mode, and
   the first step looked like a full-rail swing. The bench now sets the top plate with ``.ic`` and
   lets ngspice solve the operating point.

Calibration short leaked into the sampled charge at fast and hot
   The first cal_short used low-Vt PMOS devices. At ff_hot they leaked 130 nA between the plates
   while the short was off, and the sampler bench fell to 65.4 dB SFDR. The short is now a low-Vt
   NMOS of 20/0.15 um beside a low-Vt PMOS of 8/0.5 um: 2.9 nA of leakage at ff_hot and 663 ohm at
   ss_cold.

Sampler samples written from uninitialised memory
   ``wrdata`` of a vector built by indexing in a loop wrote values that had never been set. The
   sampler bench now prints each sampled value by name and the spectrum script reads those.

Stress figures wrong with coarse time steps
   The sampler stress bench missed the overshoot of the clock driver with the default tolerances.
   It now runs with ``reltol=1e-5`` and a 0.1 ns step ceiling.

Array parasitic taken one dummy unit too low
   The cdac_units bench subtracted one dummy unit from the measured top-plate capacitance before
   dividing by the unit count, which read the parasitic low. The formula now uses the array as
   instantiated.

Controller outputs lost above 32 bits in d_cosim
   ngspice's Verilator shim reads an output vector into an int with a shift, so bits above 31 came
   back wrong. The cosim wrapper splits the outputs into two vectors, ``out_high[23:0]`` and
   ``out_low[30:0]``.

Power bench too slow with a 20 ps step
   The power bench runs the synthesised controller as 2764 kit transistors. With a 20 ps step
   ceiling one run took more than 26 minutes. The step ceiling is now 0.5 ns, which keeps each
   clock edge at several points, and one run takes about 6 minutes at tt.

DAC driver slow at slow and cold
   The output PMOS of each driver slice was sized for ss_hot, where the budget is set. At ss_cold,
   with only the 1.2 V reference as gate drive, the largest half settled to 0.25 LSB in 5.08 ns,
   over the 4 ns budget. The output PMOS of every scaled slice is now 1.5 times wider and its
   predriver grew with it: 3.6 ns at ss_cold and 2.3 ns at ss_hot in the driver_settle bench.

Residual offset of 1.3 mV at ss_cold from the simulator's tolerance
   The first full run read residual offsets up to 1.29 mV at ss_cold, with the decisions of the
   residual ramp scattered over 1.5 mV, and the loop at balance while the pumps ran but every
   decision high once they stopped. The same sample rerun at reltol=1e-4 read 0.03 mV: at the
   default reltol=1e-3 the integration error on fn and fp was as large as the sub-millivolt signal.
   The hold bench, the calibration pre-run and the converter decks now run at reltol=1e-4.

Top-plate parasitic over its budget
   With a 12/0.5 um main pair the top plate carried 116 fF at tt in the top_load bench, and the
   bench had left out the 15 fF routing estimate that scola_analog carries. The main pair is now
   5/0.5 um (calibration pair 1.25/0.5 um), which gives 95.5 fF at tt and 98.5 fF at ss_hot with
   both wire estimates. The integration capacitors were doubled to keep noise and the latch's
   share of the offset down. The cost is a raw offset of 6.4 to 6.8 mV rms over ten samples, over
   the 5 mV budget; the calibration still cancels it (residual at most 0.18 mV), and the excess
   stands in the open items.

Hold bench over the CI time budget
   One hold run took about 300 s of CPU at tt, and the 60 runs of a whole sign-off made up three
   quarters of its 242 CPU minutes, more than a 2-core CI machine can finish in time. The bench
   now spends fewer cycles on its three ramps (574 cycles in place of 770) and runs the
   trapezoidal method with the KLU solver, which read the same offsets and steps as the gear
   method to 0.0001 mV at tt and ss_cold. Four faster settings were tried and dropped because they
   moved the figures: a 1 ns step ceiling lost the raw ramp's flip altogether, a transient
   tolerance (trtol) of 20 and a reltol of 3e-4 each moved a residual by 0.05 to 0.6 mV, and device
   bypass read 0.15 mV of droop where there is none.

Pin jogs drawn from the wrong side of their via pads
   The first drawing of the comparator core had 152 met1 width errors and 1392 via1 enclosure
   errors, because each source pin's jog started on the far side of its via pad. Drawing the jog
   from the pad's outer edge to the contact column cleared DRC.

Calibration nodes shorted by the spine assignment
   Spine tracks were first handed out in alphabetical order of net name, which put calp's spine on
   the right and shorted calp to caln, so LVS saw the two reset switches as parallel devices. The
   left-hand spine now goes to the net whose pins lie on the left.

Offset from an unbalanced drawing
   With comparators A and B mirrored about a vertical axis and each comparator drawn as one row of
   devices, fn carried 23 fF and fp 27 fF after extraction, and the core decided a +1.17 mV input
   the wrong way. Each comparator is now drawn symmetric about its own axis, with every pair of
   nets on shared tracks (15.15 and 15.09 fF), and A and B are mirrored about the horizontal axis.
   An interdigitated pair was tried too, and it unbalanced the fn and fp wiring in the same way.

Top-plate wiring over its share
   The first drawing put 14.3 fF of wiring on top_p, which would have pushed the top-plate
   parasitic past 100 fF. Gate contacts faced away from the channel, and a 30 um track ran the
   length of the core. Contacts on the channel side and one met3 track for top_p and top_n on the
   mirror axis bring it to 2.26 fF (95.6 fF for the whole top plate at ss_hot, extracted).

Pump steps lost in the extracted wiring
   On the first drawn core the pump's fine step was 1.43 to 1.47 mV input-referred, twelve times
   its budget, because 10 to 15 fF of wiring sat on up_p, dn_p, upc_p and dnc_p, nodes designed
   around a 1.5 fF capacitor. The hold bench with -22 mV injected read a 0.65 to 0.73 mV residual
   at tt. Grouping the branch devices closer brought up_p only from 15.2 to 11.2 fF, because its
   pin lines climbed to tracks at the top of a tall channel. Each branch is now one diffusion
   with a drawn 4 fF fine and 20 fF coarse capacitor, on the lowest tracks, which leaves about
   2.3 fF of wiring a node. To keep the step, the calibration capacitors went from 5 to 10 pF and
   the calibration pair from low-Vt 1.25/0.5 um to regular-Vt 0.84/0.8 um. On the extracted core
   the residual with +-22 mV injected is now at most 0.271 mV over the five corners.

Calibration pair sized over the corners
   A low-Vt pair of 0.84/2.7 um gave a 0.04 mV fine step and no flip in the +22 mV gain ramp,
   0.84/2 um on 7.5 pF reached only 29.4 mV at ss_cold, and 0.84/1.2 um spread its step 1.9 times
   from ss_hot to ff_cold, so ff_cold's coarse step left the gain ramp's range and ss_hot's reach
   fell to 34.5 mV. A regular-Vt pair spreads 1.6 times and fits both ends. The reset switches
   went from 4 to 8 um, because 4 um left 10 pF 80 mV short of vref after eight cycles at ss_cold.

DAC driver gates over-stressed by the bottom-plate kick
   Loaded by the real dac_driver in place of 100 ohm stand-ins, the sampler stress bench read
   2.0 V from gate to drain on a 32-unit slice at tt and 2.07 V at ff_cold. When tracking starts,
   the top plate steps by up to 1.6 V and kicks the bottom plates about 0.2 V below ground, while
   the output gates swung to dvdd. Doubling the slices' NMOS brought tt to 1.895 V but left ff_cold
   at 1.972 V. The second stage now runs from vref, so both output gates swing 0 to 1.2 V, and each
   output NMOS is 2.5 times wider to keep its resistance. The worst stress is 1.938 V at ff_cold,
   on the clock buffer, and the largest DAC half still settles in 3.60 ns at ss_cold.

Loop rows blind to a bias at the short
   The loop rows could not see a bias below about 1.5 mV at the calibrating firing, because all of
   the run's updates are coarse and it ends 1 to 1.5 mV from balance, so no decision changes. The
   convert bench now reads the top-plate residue at every calibrating firing directly.

Hold waveforms corrupted by a step ceiling
   A trial of hold with a 1 ns and a 2 ns step ceiling read raw offsets with no flip, because with
   the interp option and an explicit ceiling ngspice 45 writes values in the hundreds of volts
   into the file. The earlier rejection of a 1 ns ceiling came from this file, not from the
   circuit. Hold now writes the solver's own points and lets the step grow to 5 ns between
   events, which cut a schematic run at tt from 124 to 86 s of CPU.

Device bypass breaks the calibration hold
   With ngspice's device bypass, hold at tt read a droop of 0.054 mV in place of 0.00001 mV and
   an offset difference of 0.25 mV. Bypass reuses a device's last evaluation while its terminals
   move less than the tolerances, and in hold the calibration nodes move by far less than that,
   which is the likely cause. Bypass is not used.

Converter decks sensitive to the step ceiling
   A 2 ns step ceiling in the converter deck lowered the short residue at ss_cold from 56 to
   47 uV, so that figure depends on the time step, and the converter and loop decks keep their
   100 ps ceiling. Only the calibration pre-run, whose final node voltages are all that is used,
   runs with 2 ns. The sampler bench's ceiling went from 0.2 ns to 1 ns, which moved SFDR by
   under 0.1 dB at tt, ss_cold and ff_hot and cut a run from about 315 to 143 s, where 3 ns moved
   it by 0.85 dB at ss_cold.

Network hold bench with a sample window too short
   The first run of the hold bench on the converter's top-plate network moved both residuals by
   0.083 mV at tt and failed at ss_cold with decisions that fell as the input rose. Its 2.3 ns
   sample window closed before the bootstrapped gate had risen (1.8 V of about 2.4 V at tt,
   1.07 V at ss_cold), so the plates lagged the source ramp and the offsets were read against the
   wrong input. The window now spans 0.55 to 0.85 of a cycle and the offsets are read against
   the held plate difference.

Calibrating firing before the short had settled
   At ss_cold the short residue read 0.056 mV against 0.05 mV. The conversion's last residue of
   about 1 LSB decays through the short with a 2.05 ns time constant (663 ohm on about 2.2 pF,
   plus the DAC drivers), which leaves only 3.7 time constants before the calibrating firing. The
   short's NMOS went from 20 to 24 um and its PMOS from 8 to 4 um, which gives 574 ohm at ss_cold
   and a residue of 0.040 mV, with the top plate at 96.5 fF on the extracted core at ss_hot.

Loop bench started too near the balance
   After the pump change the loop bench counted one update against the balance at ss_cold. Its
   starting shift of 20 mV on calp - caln had been 4.4 to 5 mV at the input with the old pair, but
   only about 2.2 mV with the new one, so the run's coarse updates reached the balance and the
   dither step back was counted. The shift is now 40 mV, 4.4 to 4.6 mV at the input again.

Short residue on the extracted core
   With the drawn core and the 24/4 um short, the short residue at ss_cold read 0.050 mV, against
   0.040 mV on the schematic, because the conversions' last residues differ with the calibrated
   state and 3.7 time constants leave 2.5 % of each. The short's NMOS went to 28 um and its PMOS
   to 2 um, 500 ohm at ss_cold, with the top plate at 98.3 fF at ss_hot.

Hold on the extracted core over the CI time budget
   On the extracted core a hold run takes 134 s of CPU at tt, against 86 s on the schematic.
   ngspice counted 87615 timepoints, 22073 of them rejected, and 336455 iterations, with 70 % of
   the time in loading the 180 devices (hold, tt, 2026-12-23 23:38 UTC). The 400 update cycles
   take 130 points each against about 68 in the other cycles, because every pump pulse needs about
   40 steps of its own, so the updates hold 80 % of the run and no cut of the other phases can
   save more than a fifth. A transient tolerance (trtol) of 10 saved 12 % on two mismatch samples
   and the injected runs at tt, but moved one raw offset by a whole ramp step (5.5 to 1.5 mV) and
   one residual from 0.146 to 0.354 mV, so it was dropped. The sign-off now runs four benches at a
   time. The CI run of 2026-12-24 01:06 UTC still used 204.6 minutes of user CPU against 170,
   9209 s of it in the 60 hold runs.

Solver tolerances against the CI time budget
   The CI run of 2026-12-24 19:23 UTC used 267.5 minutes of user CPU, 10285 s of it in the 60 hold
   runs, about 150 to 190 s each. With the raw offsets now read by a successive-approximation
   search to 0.012 mV, they show the solver's own error, which the earlier ramp could not. On the
   CI run's own decks at tt, ss_hot, ss_cold and ff_hot (2026-12-24 22:09 to 23:05 UTC, the tree
   of commit f3caaed), a truncation tolerance of 14 moved the ten raw offsets by 0.022 mV or
   less and saved 20 %, 20 moved them by up to 0.096 mV and saved 27 %, and 28 moved them by up
   to 0.062 mV and saved 40 %. The residuals moved by up to 0.33 mV in every case, as they did
   between the earlier trtol of 10 and 7, because the sign-sign loop stops at a state of its
   dither that any small change picks afresh. Their largest magnitude did not grow. The hold deck
   now runs at 20, whose error is a third of the comparator's 0.3 mV of noise, which the
   transient leaves out. The converter decks read every code, residue and kick to 0.01 uV at 20
   (convert at ss_cold, 22:55 UTC) and save 17 %, and the sampler reads its SFDR within 0.3 dB at
   reltol 1e-4 against 1e-5 at tt and ff_hot and saves 37 %. The stress deck saved only 11 % at
   1e-4 and moved its worst figure by 1.6 mV, so it stays at 1e-5.

Kick at the calibrating firing read at its peak
   The first form of the short_kick row read the largest top-plate difference in the 4 ns after
   the calibrating edge, 0.28 to 0.29 mV at +-1.1 V at tt against 0.2 mV. The kick is a bipolar
   spike, -0.18 mV at 0.05 ns and +0.26 mV at 0.2 ns at -1.1 V, gone by 0.5 ns, while the first
   stage integrates its input for about a nanosecond. The row now holds the mean over the
   integration window that makes it largest, from 0.25 ns to 4 ns, which reads 0.070 mV at tt
   (convert, tt, 2026-12-23 23:51 UTC) and at most 0.172 mV at ss_cold, where the peak is
   0.69 mV (convert, the other four corners, 2026-12-24 00:01 UTC).

Calibration common mode drifting to half the supply
   Every update shares a node precharged to avdd onto one calibration node and a node precharged
   to ground onto the other. With the two alike, the common mode of the pair's gates left the
   1.2 V reset level for avdd/2 (0.855 V at 1.71 V) over about a thousand updates, where the
   regular-Vt calibration pair loses about half its transconductance (Design review, R4-4). In
   hold at tt the common mode fell by 43.7 mV over the coarse updates and 17.4 mV over the fine
   ones. The up nodes now carry twice the down nodes' capacitance, which puts the rest point near
   2/3 avdd, and the same run moves it by -4.7 and +2.8 mV. The fine step fell by about 7 %.

Sample clock driver over-stressed by its own input edge
   At the ss_cold_high_supply crossing (ss, 1.89 V, -40 C) sampler_stress read 1.9559 V against
   1.95 V in the Corner crossings run of 2026-12-23 23:02 UTC at commit 9202f73. The bootstrapped
   switch's boosted gate was not the cause. The 100 ps rising edge of sample_i coupled through the
   gate-drain and channel charge of the sample buffer's first stage (0.84 um PMOS, 0.42 um NMOS)
   onto its output, which carried only the gates of an output stage at a fan-out of four. At -40 C
   the slow NMOS begins to pull that node down only once sample_i is past about 0.96 V, and by then
   it stood 66 mV above dvdd, across the first NMOS and from gate to drain of the output PMOS. The
   output stage of the sample buffer went from 3.36 and 1.68 um to 6.72 and 3.36 um, a fan-out of
   eight, which holds the lift to 44 mV. At commit edd21fe on 2026-12-23 between 23:52 and 23:59
   UTC, sampler_stress read 1.9338 V at ss_cold_high_supply and at most 1.9293 V (ff_cold) over the
   five corners, switch_ron read 80.1 ohm at ss_hot, and the sampler bench gave 96.8 dB SFDR at tt
   and 91.93 dB at ff_hot. The Corner crossings run of 2026-12-24 00:02 UTC at the same commit met
   every row that has a limit, with sampler_stress at most 1.9338 V.

Interleaved top plates on neighbouring tracks
   With the main pair drawn m1 m2 | m2 m1, top_n first ran on its own track one pitch below the
   top_p track on the axis. The extraction put 0.93 fF between the two plates, which the top_load
   bench counts twice because the plates move in opposite directions, and top_parasitic read
   100.24 fF at ss_hot. top_n now joins its two inner gates along the row and crosses the axis on
   one met2 line, which leaves 0.38 fF between the plates and 99.12 fF.

Integration nodes out of balance in the input channel
   The calibration pair first went into a row of its own below the main pair. fp's track then ran
   beside the tail track of the main pair, and the core_decision bench found no output edge at four
   of its five corners, because the 0.5 LSB input no longer overcame the offset. A free track
   between fn and fp in the single input row failed the same way at ff_hot. Both pairs are now in
   one row with the drains of each pair facing on each side, and fn and fp differ by 0.3 fF of
   wiring.

Clock buffers over-stressed by their own input edges
   sampler_stress drove only sample_i, so the other clock driver chains were never judged. In a
   deck with 100 ps edges on every input at ss, 1.89 V and -40 C, the first stages of the short,
   clk, pump and coarse buffers rose 66, 53, 88 and 104 mV above dvdd, the same coupling that had
   over-stressed the sample buffer, with fan-outs of four, six, two and one. The short, pump and
   coarse output stages now carry eight times the first stage's gate area, with width and length
   scaled together for the short and pump buffers so that their output edges keep their speed. In
   the switching_stress deck (``make switching-stress``, every clock driver input running, ff_cold,
   2026-12-24 06:21 UTC, commit ff135dc) no first stage passes 1.930 V. The coarse outputs still
   ring to 1.979 V, because each drives only the pump's four select gates.

Pump enable stacks driven below vss
   The same deck at commit 3f09144 showed 2.39 V across the top device of both pump enable NANDs
   at ff_cold, with the two nodes inside the stack at -0.5 V. The comparator output sat on top and
   the delayed pump in the middle. When the output was low, the stack nodes were discharged to vss under an off top
   device during the pulse, and the falling delayed pump then kicked them below vss until their
   junctions conducted, at every pump pulse. The delayed pump now sits next to the output and pump
   next to vss. pump falls first and the delayed pump last, so the stack nodes are charged from the
   output before they float, and the worst of the stack is 1.994 V. The delay inverters rang
   pump_d 0.21 V above avdd and 0.31 V below vss, because their 0.5 um channels coupled pump's edge onto a node
   that carried only a few gates. They are now minimum inverters, each loaded with about 20 fF of
   n- and p-channel gate. The hold bench at tt and ff_cold with +-22 mV injected (2026-12-24 05:58
   to 06:09 UTC, the design of commit ff135dc) gave fine steps of 0.137 to 0.149 mV and 0.169 to 0.182 mV, against 0.139 to
   0.150 mV and 0.173 to 0.183 mV before. The core grew from 67.70 to 77.70 um in width.

Switching transients over 1.95 V in the core
   With every clock running at ff_cold, about 90 devices of the comparator core pass 1.95 V at
   switching edges, in the ringing of the nodes they connect to (switching_stress). Three changes
   were tried. Sizing the clock buffers (above) cleared their first stages. Reordering the pump's
   enable stacks and loading its delay inverters (above) brought the worst from 2.394 to 2.047 V,
   the precharge gate line idle_n, which rings 0.16 V below vss as idle falls. Loading idle_n in
   the same way brought it to 2.022 V, but the longer pump rows moved the comparator outputs'
   wiring and their reset overshoot rose from 2.022 to 2.063 V, so that change was taken back. What
   remains is the ringing of lightly loaded logic nodes through their drivers' gate-drain
   capacitance, 40 to 170 mV at the fastest corner. pump_d still rings 0.10 V below vss with 20 fF
   on it, about 30 times its driver's coupling, because its fan-out and the load's own channel
   charge couple onto it as well. Even a load of that order on every logic node of the core would
   not hold each within the 60 mV between 1.89 V and 1.95 V. The item stays open with 2.047 V as
   its best figure.

Over-range input biases the calibration
   A conversion that saturates leaves the top plates apart by the input's excess over full scale,
   and the short cannot settle that in its half cycle before the calibrating firing at ss_cold.
   With the warm-up conversions at +1.5 V and -1.5 V the firing saw 1.781 and -1.778 mV of
   residue and a kick of 1.627 and -1.622 mV mean (convert at ss_cold, 2026-12-24 15:05 UTC,
   commit b1a59c4), against 0.05 and 0.2 mV. Every update after such a conversion moved the
   comparator toward that bias. The +1.5 to +2.4 % gain error puts codes 0 and 1023 at about
   +-1.17 V, so an input inside the 2.4 Vpp full scale already saturates. The controller now
   moves no pump after a conversion at code 0 or 1023, and the converter bench counts the pump
   pulses that follow one (row ``saturated_updates``).

Raw search that never shrank its step
   The first form of the hold bench's raw search kept its 12 mV step at every firing and read each
   raw offset to only 11.9 mV (hold at tt). In a B-source expression, ngspice 45 inserts the text
   of a brace expression and not its value, so ``time/{2*tbit}`` was evaluated as
   ``time/2*tbit`` and the exponent of the step stayed at zero. The divisor is now in parentheses,
   ``({2*tbit})``, and the bench at tt reads each raw offset to a bracket of 0.012 mV.

Model attenuation read with a firing comparator
   The model's first top-plate run followed the top_load bench and held comparator A firing, which
   puts 96.0 fF on top_p at tt against 82.2 fF with both comparators in reset. The model's codes
   then grew 0.33 % faster than the transistors' (+2.23 % against +1.89 % gain at tt), and the
   converter bench's model agreement read 3 LSB at +-1.1 V (convert at tt, 2026-12-24 17:23 UTC,
   commit a1899da with the model added). The charge that sets the codes is sampled while both
   comparators sit in reset, and a firing comparator's load only scales each residue without
   moving the point where its sign changes. The top-plate runs of the model and converter benches
   now hold both comparators in reset, which gives an attenuation of 0.98128 at tt.

Pump droop read inside a firing cycle
   With a 13-cycle hold the model's pump run read its last calibration-node values in a firing
   cycle of the comparator, where each firing kicks calp and caln by about 0.7 mV, and reported
   0.031 mV of droop and 1.5 mV of common-mode drift per 400 ns at tt, where the 26-cycle hold
   had read about 1e-7 mV. The hold must span an even number of cycles, and the reader now
   refuses an odd one.

DAC controls timed against the wrong clock edge
   The first SDC gave the DAC controls one output delay on the falling clock edge. The RTL drives
   them from both edges (``active`` on the rising edge, the decisions on the falling one), so STA
   checked the rising-edge launch against the falling edge half a cycle later and reported a
   false setup miss. Each output group now has its delay on both edges, with false paths across
   the edges, so every launch is held to its own budget of 2.0 or 2.4 ns.

Controller outputs over their budget through port buffers
   With the flow's default buffers on every port, the slow corner's setup slack was -0.26 ns
   (flow run of 2026-12-24 at about 17:15 UTC). The output buffers and a buf_2 driving cell on
   clk cost about 0.3 ns of the 2.0 ns from the clock to clk_a and clk_b. The flow now buffers the
   inputs only, the inputs get the 100 ps edges of the analog benches, and the setup repair works
   to a 0.2 ns margin. The slow corner's worst setup slack is +0.034 ns (coarse_a, from a set
   flip-flop).

Gate netlist with its pins in Liberty order
   Yosys's write_spice connects each cell instance in the pin order of the cell's module. Read from
   Liberty, that order is not the kit SPICE subcircuit's, and it has no supply pins. The synthesis
   script now reads stub modules in the kit SPICE pin order and ties the supply pins to dvdd and
   vss ports. Under ``yosys -import``, Tcl's own ``rename`` and ``cd`` clash with Yosys's, so the
   script calls ``yosys rename`` and ``yosys cd``.

Flow stopped by a parallel make
   Running the stock flow with ``make -j`` stopped with "No rule to make target
   2_1_floorplan.sdc", because some steps' side outputs have no rule of their own. The flow script
   runs make serially and gives the tools their threads through NUM_CORES.

Calibrating kick with unequal comparator clock edges
   With the routed controller's own output delays in the converter decks (flow/delays.toml), the
   calibrating firing at ss_cold saw 0.0955 mV of top-plate difference at its clock edge and a mean
   kick of 0.295 mV at +-1.1 V, against 0.023 and 0.191 mV with 100 ps on every output (convert at
   ss_cold, 2026-12-24 18:05 UTC, commit 0eb4e42). Both grow in proportion to the code and change
   sign with it. At 12 T, X's clock rises as Y's falls, and each edge kicks the top plates' common
   mode by about 0.8 mV through its input pair. At the slow Liberty, clk_a rises 1.423 ns and clk_b
   falls 1.517 ns after the clock, so the two kicks no longer cancel. The bottom plates then reach
   vref and vss through driver paths of unequal impedance, which turns the common-mode kick into a
   difference in proportion to the code. With one delay of 1.470 ns on both clock edges the same
   deck reads 0.026 and 0.192 mV, and moving the short's delay to 100 ps changes nothing (0.088 and
   0.302 mV). The near-full-scale kick of Design review R6-1 is the same effect. The fix needs the
   comparator clocks to reach the core with matched edges whatever the controller's skew (for
   example the comparator clocks made as true and complement in the clock driver), or the
   calibrating firing isolated from the code on the bottom plates. The clock pair of the next
   note is the fix.

Comparator clocks gated by each other
   Each comparator clock in the clock driver is now its controller input gated low by the other
   comparator's input. Y's clock falls on X's rising input, through X's inverted input, and X's
   clock rises once Y's input has fallen, so the two edges leave close together while the
   controller's skew stays under about 100 ps (Design review, R8-5). With plain gates the edges met within
   0.1 ps in the converter deck at ss_cold, and the calibrating firing read 0.037 mV of residue and
   a mean kick of 0.204 mV, still over 0.2 mV (convert at ss_cold, 2026-12-24 22:45 UTC, the tree
   of commit f3caaed with the pair). The kick is smallest with Y's clock falling a little after
   X's rises, and the gate's n-channel stack sets that lag: at 0.64, 0.84, 1.1, 1.5 and 2.2 um
   the lag was -33, 0, +23, +40 and +60 ps, the residue 0.061, 0.037, 0.025, 0.050 and 0.082 mV,
   and the kick 0.237, 0.204, 0.189, 0.178 and 0.171 mV (same deck and tree, 22:40 to 22:55 UTC).
   The 1.1 um stack then put 2.19 V across its upper device at ff_cold with every clock running
   (make switching-stress, 23:14 UTC), because both stack devices turn off together at a handover
   and their gates' edges kicked the node between them 0.3 V below vss. A 35 fF p-channel load on
   that node holds the kick to 0.04 V, and with it a 0.75 um stack gave a lag of 32 ps, a
   residue of 0.025 mV and a kick of 0.182 mV (convert at ss_cold, 23:27 UTC), and the switching
   run's worst device is again the core's at 2.047 V (23:27 UTC). The controller's new output
   flip-flops moved the lag to 45 ps (residue 0.039 mV), so the stack is now 0.65 um: lag 32 and
   31 ps, residue 0.025 and 0.006 mV, kick 0.182 and 0.040 mV at ss_cold and ss_hot (convert,
   2026-12-24 23:46 to 23:53 UTC, the tree of commit 621e834 with the 0.65 um stack). The rising
   clock that waits for the other comparator's falling input takes 0.161 ns at ss_cold
   (tools/clock_delay.py, release_ns, 0.75 um stack), inside the 0.17 ns that the controller's
   input budget allows for the driver.

Controller timed hot only at its slow supply
   The flow's slow corner was ss_100C_1v60 alone, on the belief that hot is slower. At 1.60 V the
   kit's cells are slower at -40 C, and ss_n40C_1v60 gave -0.238 ns of setup slack on the routed
   controller (Design review, R7-1). The flow now repairs and reports at both slow Liberty files.
   It did not close the cold one (-0.229 ns), which the next notes but one close. A trial with the
   coarse flags stored in reset flip-flops and the clock tree's clusters widened to one level
   (flow run of 2026-12-24 19:05 UTC, not kept) gave -0.259 ns, now on the DAC controls, because
   the tree kept its two levels.

Coarse flags dropped inside a pump pulse
   The model's pump deck dropped both comparators' coarse flags at one instant, which fell inside
   comparator B's last coarse pulse and cut that step to 4.42 mV at the nodes against about
   5.08 mV (Design review, R7-3). Each flag now falls between its own comparator's pulses.

Controller outputs behind a two-level clock tree
   At ss_n40C_1v60 the tree builder put two clkbuf_16 (0.7 ns) between the clock port and every
   register, because it stops splitting at 15 sinks whatever its cluster settings. The flow now
   moves every register onto the root buffer after the tree is built and gives half of them to a
   second clkbuf_16 on the clock port, so that each drives 36 clock pins. One root alone left
   0.41 ns of clock slew at a register against 0.23 ns with two, and the slower edge delayed every
   register's output (worst slack 0.034 against 0.190 ns). The coarse flags are stored
   inverted in reset flip-flops, and the pump gates, the short gate and each DAC bit pair two
   registers of their own, so that no register drives more than four gates. The worst setup slack
   is 0.190 ns at ss_n40C_1v60 and 0.374 ns at ss_100C_1v60 (flow run of 2026-12-24 23:20 UTC at
   commit 6ac8786). The comparator clocks' edges moved closer: at ss_n40C_1v60 clk_a and clk_b
   rise 1.259 and 1.271 ns and fall 1.306 and 1.311 ns after the clock.

Decision capture lost its slack to the shorter clock tree
   With the registers 0.3 ns closer to the clock port, the falling-edge capture of cmp_a and cmp_b
   read -0.094 ns at ss_n40C_1v60 (flow run of 2026-12-24 22:42 UTC, not kept). The decisions went
   through the comparator select, the clear and the enable, three gates after the input buffer.
   The capture is now a sum of products decoded ahead of the decisions, with the select in a
   register of its own, and its worst slack at that corner is above 0.3 ns.

Routed controller stuck on the clock root's spacing rule
   With the tree collapsed onto its root, the tree builder's wide-spacing rule on the root net
   reached every clock pin, and detailed routing kept one met1 spacing violation at a register's
   pin through more than 20 minutes of repair. The tree is now built with ``-apply_ndr none``.

Controller pins against the power grid on a larger die
   With the added registers, 35 % utilization grew the die from 92.99 to 97.82 um, and eight met3
   pins on its right edge kept spacing violations against VSS through 36 routing iterations. The
   die and core are now fixed at the earlier size, which also keeps the datasheet's area.

Reset switch leaking the calibration at fast and hot
   The low-Vt reset switches of 8/0.5 um held their gates only 0.31 V above calp once the nodes sat
   at 1.40 and 1.00 V, the balance of a 35 mV raw offset, and at ff_hot they pulled calp - caln
   down by 7.2 mV in 1 ms (Design review, R6-2). Longer low-Vt switches, widened to keep the reset
   time on 20 pF, still leaked 1.6 to 2.3 mV at 1.5 to 2 um. A regular-Vt switch at 0.5 um does
   not reset at all at ss_cold, where its gate sees only vref's 1.2 V with its body 0.51 V above
   its source, and 16 um left a 20 pF node 1.17 V short after eight cycles. At 0.18 um the regular-Vt switch
   conducts at ss_cold while its channel leaks less than its junctions at ff_hot, so each reset
   switch is now 66/0.18 um regular Vt (pump schematic alone, 22 pF nodes).

Reset switch junctions lifting the calibration common mode
   Drawn as six separate fingers, the regular-Vt reset switches put about 0.5 nA of junction
   sidewall leakage into each calibration node at ff_hot, and the drift bench read a common-mode
   rise of 23.5 mV in 1 ms. That moved each comparator's offset by 0.87 mV, although calp - caln
   moved by only 0.66 mV, because at the balance of a 35 mV raw offset the calibration pair is far
   out of balance and its current follows the common mode. Each switch is now four fingers on one
   diffusion around two shared drains, which leaves each node two short drain ends against the
   isolation, and the bench reads 0.004 to 0.026 mV at the five corners.

Drift bench slowed by its print step
   The first drift bench asked for a 10 ns print step over its 1 ms transient and took 185 s of CPU
   at ff_hot, with about 5500 points at 0.18 us each, although no source moves. The tail node of
   one comparator, floating between off devices, wandered by 0.1 mV from point to point. Neither
   a larger truncation tolerance, more iterations, a shunt resistance nor the gear method changed
   the step. With a 1 us print step the bench takes 111 points and 4 s and reads the same drift to
   the last printed digit.

Reach at ss_hot lost with the larger calibration capacitors
   The 22 pF calibration capacitors came with coarse capacitors sized to keep the coarse step near
   balance, but far from balance the step shrinks, and at ss_hot the 200 updates no longer
   cancelled 35 mV: with -35 mV injected the hold bench found no flip within +-1.9 mV, and with
   +35 mV it left 0.90 and 0.98 mV (Design review, R8-1). The coarse capacitors, 0.84/12 and
   0.84/6 um, are now 0.84/16 and 0.84/8 um, which leaves 0.35 and 0.19 mV. At 0.84/17.5 and
   0.84/8.7 um the -35 mV case left 0.10 mV, but at ff_cold the gain check's ten forced coarse
   updates moved the offset past the 8.5 mV that its ramp spans, and its reader refused the run
   (hold, 2026-12-25 00:46 to 00:54 UTC).

Gain check out of range at ff_cold
   With the coarse capacitors a third longer, the CI run of 2026-12-25 01:04 UTC (commit ac8319f)
   lost 9 of its 50 mismatch runs at ff_cold: the ten forced coarse updates moved the offset past
   the 8.5 mV that the gain ramp spans, and the hold bench's reader found no flip and failed. The
   forced input is now 13 mV and the gain ramp spans 11 mV over 40 cycles in place of 8.5 mV over
   32, so its resolution stays about 0.55 mV. All ten samples and both injected runs at ff_cold
   then passed, with a coarse-derived reach of 73.5 to 86.9 mV (hold, 01:42 to 01:48 UTC).

Hold bench balance moved by the other comparator's pump edge
   The CI run of 2026-12-25 03:09 UTC (commit edd946e) failed row residual_offset with 0.6043 mV
   on comparator A at tt sample 2 and ff_hot sample 8, and eight of its 50 offset differences
   passed 0.4 mV. In the hold bench both comparators calibrate on alternate cycles, and each pump
   pulse fell exactly as the other comparator's clock rose. Through the fine phase A dithered
   about a balance that held only while that edge kicked its firings, and once the pumps stopped
   it decided low at zero input all through the 400 ns hold and flipped between +0.52 and
   +0.69 mV on the residual ramp. In the converter the pump pulse falls at the start of the next
   conversion's cycle 0, in which neither comparator fires. Each pulse in the hold bench now ends 0.1
   cycle before the other comparator's clock edge: the same runs read -0.0625 and -0.1458 mV at
   tt sample 2 and 0.2709 and 0.0208 mV at ff_hot sample 8, and tt with +22 mV injected read the
   same residuals as before (hold decks of the CI run with the shorter pulses, 2026-12-25 04:37
   to 04:52 UTC).
