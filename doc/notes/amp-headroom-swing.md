# Amplifier input-pair headroom and output swing

## Failure
In the integrator loop at slow the input pair XM1 sat at Vds 71 mV against a Vdsat of 86 mV, out of saturation, and at tt at 110 against 111 mV, while its cascode had 161 mV to spare. XMD's comment claimed 0.15 V across the pair. At ss, 1.08 V, 105 C, a crossing inside the specification's ranges that `make crossings` did not run, `amp_swing` gave 49.7 dB at 0.4 V per side and 64.2 dB at 0.3 V, with the gain 6 dB down at 0.338 V per side (schematic amplifier, scratch runs of the previous cell).

## Cause
- The cascode gate vcas was XMD's gate-source drop above the tail. XMD runs at 0.5 uA, near the current density of the cascodes, so vcas - Vgs(XM1C) left the pair little more than the tail's own drop, and at slow, where Vgs grows, less than its Vdsat. A longer XMD alone lifts vcas most at 105 C, where the cascodes have the least room.
- The second-stage PMOS XM6 and XM7 (W/L 10) needed about 0.2 V of Vsd to stay in saturation at 9 uA and 105 C. At 1.08 V and 0.4 V per side above a 0.54 V common mode that leaves 0.14 V.

## Fix
- XRD, a 135 kohm rhigh strip in series with XMD, adds its 0.5 uA drop to vcas. The bias current rises with temperature and rhigh falls, so the drop stays nearly constant over the corners.
- XM6 and XM7 are W/L 80 (16 fingers of 5 um by 1 um). The lower Vsg and Vdsat let the output swing, and the lower Vsg also lifts the first-stage outputs o1n and o1p, which gives the cascodes back the room that vcas took.
- XM3 and XM4 are 1.5 um long for gain at their lower Vsd, and the CMFB diodes XM12 and XM13 are scaled with them (W/L 1.11) so the load currents keep their ratio.
- `amp_ac` reads the pair's and the cascodes' Vds above Vdsat from replicas held at the amplifier's own node voltages (the extracted netlist renames its devices) and prints `pair_headroom_mv` and `cascode_headroom_mv`. The project row `amp_pair_headroom` holds the pair's at 40 mV or more. `make crossings` now also runs ss_hot_low (ss, 1.08 V, 105 C, worst-case passives).

## Result
Extracted amplifier, the other blocks schematic, `signoff sim signoff/nilsa.toml amp_ac loop_stb cmfb_stb amp_swing --corner tt,slow,fast`, and the ss_hot_low figures from `signoff sim benches/crossings.toml amp_ac amp_swing --corner ss_hot_low`:

| figure | tt | slow | fast | ss_hot_low |
|---|---|---|---|---|
| pair Vds above Vdsat (mV) | 81 | 61 | 101 | 81 |
| cascode Vds above Vdsat (mV) | 159 | 166 | 155 | 24 |
| DC gain with its load (dB) | 78.9 | 82.2 | 72.0 | 75.3 |
| gain at 0.3 V per side (dB) | 77.9 | 81.1 | 70.9 | 73.9 |
| gain at 0.4 V per side (dB) | 76.8 | 79.7 | 69.9 | 66.7 |
| swing 6 dB down, per side (V) | over 0.45 | 0.44 | over 0.45 | 0.385 |
| loop phase margin (deg) | 66.3 | 69.3 | 63.4 | |
| loop margin, 0.5 pF more on each virtual ground (deg) | 60.9 | 63.4 | 58.4 | |
| CMFB phase margin (deg) | 67.2 | 64.0 | 72.2 | |

The previous cell gave 70.2 dB of DC gain, 60.4 degrees of loop margin and 67.0 dB at 0.4 V per side at fast. `signoff run signoff/nilsa_amp.toml` passes DRC and LVS on the redrawn cell, whose area is unchanged (14,979 um2): XRD lies right of the Miller capacitors, and the wider XM6 and XM7 fill the row's width.

At ss_hot_low the cascodes keep only 24 mV, so this crossing is now the amplifier's tightest point; the pair keeps 81 mV there.

## Conversion records with the redrawn amplifier

`signoff sim signoff/nilsa.toml conversion --corner CORNER` (extracted core, noiseless, 2048 clocks after 64 at 3.5 kHz, the trimmed code), against scratch runs of the same bench with the DAC and bias of this change and the previous amplifier:

| corner | SNDR, previous amplifier | SNDR now | second harmonic now | without harmonics now | model for the same record |
|---|---|---|---|---|---|
| tt | 71.9 dB | 67.84 dB | -69.9 dBc | 72.1 dB | 72.8 dB |
| slow | 71.3 dB (-76.1 dBc) | 70.41 dB | -73.2 dBc | 73.7 dB | 78.3 dB |
| fast | 69.9 dB | 68.78 dB | -69.5 dBc | 77.0 dB | 70.2 dB |

Every record meets the 66 dB row, but the one at tt lost 4 dB, most of it to its second harmonic at 7 kHz. The amplifier's static transfer is symmetric (`amp_swing` gives the same gain at +0.3 and -0.3 V per side to 0.01 dB), and the wiring of the redrawn cell differs between the two sides by 5.2 fF on the outputs and 1.9 fF on the first-stage outputs, against picofarads of load. The cause of the harmonic is not found. Second harmonics of -68.7 to -77.2 dBc have come and gone between records of cells that differ this little before (doc/notes/trim-window.md, doc/notes/dac-switch-width.md), and no run has yet separated a fault of the amplifier from that scatter: a record with a small seeded dither, or the same record with the schematic amplifier, would.
