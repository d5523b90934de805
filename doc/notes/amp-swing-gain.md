# Amplifier gain at the integrator's peak swing

The plan keeps the integrator output within 0.3 V of vdd/2 on each side, but in conversion at code 010 it peaks at about 0.38 V per side at tt and up to 0.54 V at fast. `amp_swing` sweeps the differential output of the amplifier, crossed into the integrator network with the passive section, comparator and DAC as loads, and prints the incremental DC gain against the swing per side (half the differential output). Each figure is the worse of the two signs (schematic).

| figure | tt | slow | fast |
|---|---|---|---|
| `gain_0_db` | 72.9 | 73.8 | 70.7 |
| `gain_300mv_db` | 71.6 | 72.4 | 69.5 |
| `gain_400mv_db` | 69.3 | 69.1 | 67.3 |
| `swing_6db_v` | 0.430 | 0.411 | 0.441 |

At 0.38 V per side the gain is 70.1, 70.5 and 68.0 dB at tt, slow and fast, so the peaks seen at tt and at the trimmed code cost about 3 dB at most. Above about 0.4 V the output devices leave saturation, and the gain at 0.45 V per side is 64.1, 58.5 and 63.8 dB. A scratch sweep to 0.6 V per side at fast put the gain at 0.54 V near 48 dB, so the 0.54 V peak of fast at code 010 does cost gain, while the 0.36 to 0.39 V peaks at the code that the trim picks there do not.
