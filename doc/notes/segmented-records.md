# Conversion records run in restarted segments

A continuous transient of the whole modulator stops every few hundred clocks with 'timestep too small' (see timestep-too-small.md), so no record of 2048 clocks ran through at every corner with any option setting.

Fix: `benches/conversion.py` runs each record in segments of 64 clocks. Each segment is a fresh ngspice run that starts from the node voltages at the end of the one before. They are held by `.ic` through its operating point, which solves the device-internal nodes (names with `#`) again. A segment ends a quarter period after a rising clock edge, where nothing switches, and the clock and sine sources of the next one start in the phase that they had there. A segment that stops keeps the whole clocks that it finished, less one, and the record goes on from that boundary with the next setting for 4 clocks, then returns to the first.

| setting | runs |
|---|---|
| `method=trap reltol=1e-4` | every segment |
| `method=gear reltol=1e-4 trtol=1` | 4 clocks after a stop |
| `method=gear reltol=5e-5 trtol=1` | 4 clocks after a stop within the first clock of a gear segment |

reltol = 1e-4 is the loosest that decides mV inputs correctly (see solver-tolerance.md). The first record starts from rest: the DAC's fast-start timer at its released level and the virtual grounds, integrator outputs and passive-section outputs at vdd/2, set by `.ic`. The power-up itself is judged by `startup`.

The `restart` bench shows that a restart leaves no seam. It runs 64 clocks of the typical sine record whole, then as two halves of 32, and compares them. In the clean-clone `signoff run` no bit differed, and the integrator outputs at the 33 boundaries after the restart stayed within 10.1 uV of the whole run (schematic). At the end of the stretch the integrator outputs agreed within 3.5 uV. The largest difference, 21 uV, is on the inner node of a NOR stack in the comparator's SR latch, which floats while its input is high. Between boundaries the linearised grid falls where the integrator still settles from the DAC step, and the two runs' own time points interpolate it differently by up to 80 uV, so only the boundaries are compared.

CPU per clock in the same run, with every bench sharing 8 cores (schematic):

| bench | corner | clocks | seconds a clock | segments rerun |
|---|---|---|---|---|
| conversion | tt | 2112 | 0.84 | 74 |
| conversion | slow | 2112 | 0.62 | 2 |
| conversion | fast | 2112 | 0.66 | 2 |
| conversion_long | tt | 2624 | 0.87 | 113 |
| fullscale | tt, slow, fast | 576 | 0.84, 0.59, 0.65 | 19, 0, 0 |

Typical stops far more often than slow and fast. An earlier typical run with `trtol=1` on the first setting stopped only once in 2112 clocks but took 0.89 s a clock. Two runs of the same typical record that differed only in this setting gave 65.1 and 70.9 dB (C(010) = 3.91 pF), which shows how far one 2048-clock record moves when its bit sequence is perturbed.
