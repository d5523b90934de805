# Transients stopped with 'timestep too small'

Whole-modulator transients stopped after 2 to 1100 us with 'Timestep too small', mostly naming node clk. The comparator alone, clocked with a 3 mV sine through 50 kohm, failed the same way after 266 to 1700 us. The D-latch, bias and DAC together, driven by pulses, ran 2000 us without a failure. With reltol = 1e-5 the 4224-clock record at tt still stopped at 617 us, and the short record at slow at 1008 us.

What did not help: the clock source impedance or edge time, a smooth tanh clock, gear or backward Euler on the whole circuit, xmu, itl4, gmin, a different rshunt, the KLU solver, larger wire loads on the comparator, and tighter reltol, trtol or chgtol, which made the stops rarer and the runs slower. Looser tolerances made it worse: abstol = 1e-9 with vntol = 1e-5 failed at 14 us, and reltol = 3e-4 at 2 us.

Cause: a far Newton iterate across a switching event drives the gate-current branch of the kit's PSP103 model to NaN, and ngspice's OSDI path retries each shorter step from that iterate rather than from the last accepted solution, so every retry is NaN and the step falls to its floor. The failing times sit 1 to 2 ns into a clock edge. This is a fault of the simulator, and the kit's models are used as they are.

Fix: the conversion records run in segments that restart from node voltages, and a segment that stops is restarted from its last whole clock with another integration method (see segmented-records.md). The plain decks that run a few tens of clocks (supply, startup) keep reltol = 1e-5 from the [spice] options and have not stopped. The configurations also keep `rshunt=1e12` (1 TOhm from every node to ground, 0.6 pA at mid-supply), because the capacitor units of an unselected code bit float behind their switches, and `nilsa_dac` gives each node at least 10 fF of wire load (20 fF on the steering nodes).
