# Transients stopped with 'timestep too small'

Whole-modulator transients stopped after 2 to 1100 us with 'Timestep too small', mostly naming node clk. The comparator alone, clocked with a 3 mV sine through 50 kohm, failed the same way after 266 to 1700 us. The D-latch, bias and DAC together, driven by pulses, ran 2000 us without a failure.

What did not help: the clock source impedance or edge time, a smooth tanh clock, gear or backward Euler on the whole circuit, xmu, itl4, gmin, a different rshunt, the KLU solver, and larger wire loads on the comparator (failure at 1700 us). Looser tolerances made it worse: abstol = 1e-9 with vntol = 1e-5 failed at 14 us, and reltol = 3e-4 at 2 us.

Cause, as far as the runs show: a loosely converged time point is accepted around the comparator's regeneration, and from it Newton cannot continue at any step size. The failing times sit 1 to 2 ns into a falling clock edge, when the comparator starts its precharge.

Fix so far: reltol = 1e-5 in the [spice] options. The comparator alone then ran 2000 us, and the whole modulator at tt passed the 100 us that failed at 23 us before, at about 1.3 s a clock on a loaded machine. chgtol = 1e-17 also passed both, but ran slower. The configurations also keep `rshunt=1e12` (1 TOhm from every node to ground, 0.6 pA at mid-supply), because the capacitor units of an unselected code bit float behind their switches, and `nilsa_dac` gives each node at least 10 fF of wire load (20 fF on the steering nodes).

This is not enough: with reltol = 1e-5 the 4224-clock record at tt still stops at 617 us, and the short record at slow at 1008 us (first clean-clone `signoff run`). The runs repeat to the step, so each failure is reproducible. The whole modulator at tt then ran 2000 us without a stop with method = gear and reltol = 1e-5 (maximum step 100 ns), while trap with reltol = 1e-5 and a 20 ns maximum step stopped at 333 us. Gear with reltol = 1e-5 is the next setting to try on every bench and corner.
