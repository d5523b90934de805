# Corner crossings

The locked corners pair slow transistors with a low supply, cold and slow passives, and fast transistors with a high supply, hot and fast passives. The specification's ranges also allow the crossings below, and `make crossings` runs each block's shortest bench at them (`benches/crossings.toml`). The figures are from the extracted core (reduced netlists of `layout/reduce.py`) with the other blocks as schematics.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_passives_fast | ss | 1.08 V | -40 C | bcs |
| ff_passives_slow | ff | 1.32 V | 105 C | wcs |

| figure | limit | ss_cold_high | ff_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|
| amplifier DC gain (dB) | 60 | 76.3 | 66.0 | 73.5 | 71.1 |
| loop phase margin (deg) | 55 | 71.4 | 65.2 | no operating point | 71.7 |
| loop margin, 0.5 pF more on each virtual ground (deg) | 45 | 65.2 | 59.9 | no operating point | 65.8 |
| CMFB phase margin (deg) | 55 | 63.8, see below | 71.4 | no operating point | 71.2 |
| comparator, 1 mV after an opposite decision (ns) | 100 | 1.90 | 1.89 | 3.44 | 1.41 |
| bias and DAC start-up (us) | 20 | 14.1 | 9.6 | 10.4 | 12.9 |
| passive pole and zero (kHz) | | 1.54, 110 | 4.45, 152 | 3.15, 156 | 2.20, 105 |
| comparator input noise (mV rms) | 0.3 at slow | 0.23 | 0.35 | 0.21 | 0.36 |
| trim ladder ratio error (%) | 0.3 | 0.021 | 0.015 | 0.187 | 0.163 |
| switch on-resistance, worst (kohm) | 5 | 1.98 | 2.48 | 4.41 | 1.72 |

Every block works at every crossing, and every row that was measured holds its limit.

The comparator's input noise reaches 0.35 to 0.36 mV at the hot crossings, where the integration time is shortest (0.34 to 0.48 ns). The plan bounds it at the slow corner only, where it is 0.20 mV. The locked fast corner gives 0.37 mV and tt 0.28 mV (`make review`).

At ss with fast passives, `loop_stb` and `cmfb_stb` find no operating point on the extracted core. Every gmin and source stepping fails, and the transient fallback ends with the loop off its balance (a crossover of 11 kHz and 25 kHz), so no margin is taken there. The `.nodeset` of the DAC timer and the loop nodes and the 20 uA/V servo that mended this on the schematics (doc/notes/servo-gmin-stepping.md) no longer suffice, and more gmin and source steps made it worse. At ss_cold_high `cmfb_stb` also fell back to a transient, with the output common mode 6.4 mV under its reference, so its 63.8 degrees were taken off balance. The amplifier's own AC (`amp_ac`) converges at every crossing. Both cases are listed in `signoff/pending`.

## Rerun with the resonator loop

`make crossings` was run again on the loop of doc/notes/sndr-margin.md (resonator pair, Cp of 18 pF, larger bias mirrors, amplifier benches at code 010). The operating points that failed above now converge at every crossing.

| check | ss_cold_high | ff_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|
| loop phase margin (deg) | 65.7 | 59.8 | 59.7 | 66.2 |
| CMFB phase margin (deg) | 63.6 | 71.7 | 64.5 | 71.4 |
| CMFB common-mode error (mV) | -1.07 | 0.65 | -0.14 | -1.04 |
| amplifier DC gain (dB) | 76.0 | 65.8 | 73.2 | 70.7 |
| bias and DAC start-up (us) | 16.6 | 11.2 | 12.3 | 16.2 |
| comparator's judged input (mV, 1 mV wanted) | 0.998 | 0.989 | 0.999 | 0.967 |

At ff_passives_slow (ff, 1.32 V, 105 C, worst-case passives) the comparator bench stops before it measures the resolve time, because its judged input has settled at 0.967 mV, outside the 2% that the bench allows. The input had settled (the reading 100 us earlier is the same), so the loss is most likely junction leakage at 105 C through the passive section's high source resistance, which took about 1% at fast before; the resonator's four switches put more junctions on the section's outputs. No run without the resonator has confirmed that cause. This is not mended yet and is listed in `signoff/pending`.

## Rerun with the amplifier of doc/notes/amp-headroom-swing.md

`make crossings` now also runs ss_hot_low (ss, 1.08 V, 105 C, worst-case passives) and `amp_swing`. Figures from one run of `make crossings` on the extracted core with the redrawn amplifier (the `amp_swing` figures at the four older crossings from `signoff sim benches/crossings.toml amp_swing` on the same netlists, before the target named it):

| check | ss_cold_high | ff_hot_low | ss_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|
| amplifier DC gain (dB) | 83.5 | 70.9 | 75.3 | 81.8 | 72.7 |
| gain at 0.4 V per side (dB) | 81.9 | 61.1 | 66.7 | 79.1 | 70.7 |
| input pair Vds above Vdsat (mV) | 77 | 84 | 81 | 45 | 122 |
| cascode Vds above Vdsat (mV) | 281 | 41 | 24 | 180 | 138 |
| loop phase margin (deg) | 69.2 | 63.1 | 68.9 | 63.6 | 69.2 |
| loop margin, 0.5 pF more on each virtual ground (deg) | 63.4 | 58.1 | 63.2 | 58.2 | 63.8 |
| CMFB phase margin (deg) | 64.3 | 71.7 | 71.1 | 64.8 | 71.7 |
| bias and DAC start-up (us) | 16.1 | 9.6 | 15.2 | 12.7 | 15.2 |
| comparator, 1 mV after an opposite decision (ns) | 1.90 | 1.88 | 3.27 | 3.43 | not measured |
| comparator input noise (mV rms) | 0.23 | 0.35 | 0.31 | 0.21 | 0.36 |
| switch on-resistance, worst (kohm) | 1.98 | 2.48 | 3.95 | 4.41 | 1.72 |

The hot, low-supply crossings are now the amplifier's tightest: 61.1 dB at 0.4 V per side at ff_hot_low, whose output swing falls 6 dB at 0.378 V per side, and 24 mV of cascode headroom at ss_hot_low. The integrator peaks at 0.22 to 0.25 V per side in the conversion records. At ff_passives_slow the comparator's judged input again settles at 0.967 mV, so its resolve time is not measured (`signoff/pending`). The comparator's noise row bounds the slow corner only; the crossings print it for reading.
