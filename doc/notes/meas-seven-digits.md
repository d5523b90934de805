# Resolve times came out as whole nanoseconds

The first run of the two-sign `comparator` bench at slow printed exactly 3 ns for both signs, where the bench with a preset latch had printed 2.9944 ns.

Cause: ngspice's `meas` keeps seven significant digits of its result. The judged clock edges sit near 1.2 ms and 3.6 ms, so the clock crossing and the output crossing were each rounded to 1 ns before they were subtracted.

Fix: each resolve time is one trig-targ measure, which takes the difference before it is rounded. The bench then printed 2.9951 ns (+1 mV) and 2.9943 ns (-1 mV) at slow (schematic). Any bench that subtracts two absolute `meas` times late in a long run has the same error.
