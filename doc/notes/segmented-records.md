# Conversion records run in restarted segments

A continuous transient of the whole modulator stops every few hundred clocks with 'timestep too small' (see timestep-too-small.md), so no record of 2048 clocks ran through at every corner with any option setting.

Fix: `benches/conversion.py` runs each record in segments of 64 clocks. Each segment is a fresh ngspice run that starts from the node voltages at the end of the one before. They are held by `.ic` through its operating point, which solves the device-internal nodes (names with `#`) again. A segment ends a quarter period after a rising clock edge, where nothing switches, and the clock and sine sources of the next one start in the phase that they had there. A segment that stops keeps the whole clocks that it finished, less one, and the record goes on from that boundary with the next setting for 4 clocks, then returns to the first.

| setting | runs |
|---|---|
| `method=trap reltol=1e-4` | every segment |
| `method=gear reltol=1e-4 trtol=1` | 4 clocks after a stop |
| `method=gear reltol=5e-5 trtol=1` | 4 clocks after a stop within the first clock of a gear segment |

reltol = 1e-4 is the loosest that decides mV inputs correctly (see solver-tolerance.md). The first record starts from rest: the DAC's fast-start timer at its released level and the virtual grounds, integrator outputs and passive-section outputs at vdd/2, set by `.ic`. The power-up itself is judged by `startup`.

The `restart` bench shows that a restart leaves no seam. It runs 64 clocks of the sine record whole, then as two halves of 32, and compares them. On the typical schematic no bit differed, and the integrator outputs at the 33 boundaries after the restart stayed within 9 uV of the whole run. At the end of the stretch every node but one agreed within 0.7 uV. The exception is the inner node of a NOR stack in the comparator's SR latch, which floats while its input is high (47 uV). Between boundaries the linearised grid falls where the integrator still settles from the DAC step, and the two runs' own time points interpolate it differently by up to 80 uV, so only the boundaries are compared.

Measured CPU per clock on the schematic, with the runs sharing an 8-core machine:

| corner | seconds a clock | segments rerun in 2112 clocks |
|---|---|---|
| tt | 0.77 | 57 |
| slow | 0.57 | 3 |
| fast | 0.64 | 7 |

With `trtol=1` on the first setting, tt stopped only once in 2112 clocks but took 0.89 s a clock. The two settings gave 65.1 and 70.9 dB on the same typical record, which shows how far one 2048-clock record moves when its bit sequence is perturbed.
