# Sine record across the trim window

Before the resonator loop of doc/notes/sndr-margin.md, the 2048-clock sine record at tt gave 66.6 dB at the trimmed code 010, 65.5 dB at code 001 and 72.8 dB at code 011. Its second harmonic (-67.5 dBc at 7 kHz, inside the band) held it back, and one code step, which the trim's 3-bit steps can leave, reached the steep side of SNDR against RC.

`make trimwindow` now runs the record at tt at 001, 010 and 011 side by side. Each record prints its in-band harmonics, its SNDR without them, and the model's figures for the same tone, length and code. The table is from one run of that target on the loop that is kept (extracted core, schematic for the other blocks, noiseless transients).

| code | RC against nominal | SNDR (dB) | second harmonic (dBc) | SNDR without harmonics (dB) | model, same record, noiseless (dB) | model, 32 chunks of 2048 clocks with noise, mean and sd (dB) | integrator peak per side (V) |
|---|---|---|---|---|---|---|---|
| 001 | -19% | 70.72 | -72.9 | 74.81 | 73.80 | 68.6, 2.1 | 0.259 |
| 010 | +1.3% | 74.11 | -77.2 | 77.02 | 77.72 | 70.3, 2.4 | 0.222 |
| 011 | +22% | 68.55 | -71.1 | 72.03 | 70.18 | 69.9, 2.3 | 0.207 |

Every code of the window now meets the 66 dB row, with 2.5 dB or more to spare. The second harmonic is still the largest single term at 001 and 011, and it is -68.7 dBc in the trimmed record at slow (`conversion` at slow, 66.56 dB, 70.63 dB without harmonics). Its cause has not been found. Candidates that the linear model cannot show are the amplifier's large-signal response to the virtual-ground step at each DAC edge, the input pair's small headroom at slow, and unequal rise and fall of the DAC's steering, which makes an error that follows the number of bit transitions, an even function of the input. The nominal RC was not moved, because the trimmed code is already the best of the three at tt.

The model's noisy chunks show what one 2048-clock record can do: their sd is 2.1 to 2.4 dB, so a single noiseless transistor record can stand 3 dB above or below the loop's long-record figure.
