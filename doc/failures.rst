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
