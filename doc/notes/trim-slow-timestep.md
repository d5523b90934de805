# Trim stopped with 'timestep too small' at slow

With the ladder ratio of 35 the trim transient at slow (gear, reltol = 1e-4) stopped at 90.33 us, 2 ns into a rising clock edge during the first ramp, with the NaN signature of the PSP103 gate-current branch. A rerun with trtol = 1 stopped at the same time to six digits, and one slow mismatch sample stopped at 76.66 us with both settings.

Cause: a fault of the simulator (see the note on timestep failures). The breakpoints of the clock edge set the time steps there, so a change of step control alone repeats the same points.

Fix: the `trim` bench reruns the trim once from the start with trap and trtol = 1 when the first run stops this way, and prints the settings that gave its figures. The rerun at slow finished (transient run of the same deck at slow, schematic).
