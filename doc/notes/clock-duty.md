# Clock duty of 45% and 55%

The comparator decides on the rising clock edge and the D-latch passes its decision to the DAC on the falling edge, so the clock's duty sets the loop's delay. The plan's review found that 45% raises the linear model's out-of-band gain from 4 to 6.7, and asked for the sine record at 45% and 55% against 50%. `make duty` runs the `conversion` record (2048 clocks after 64, 3.5 kHz) at each duty.

| corner | 45% | 50% | 55% |
|---|---|---|---|
| tt, 3.5 kHz | 70.0 dB | 69.6 dB | 72.1 dB |
| slow, 3.5 kHz | 70.0 dB | 71.5 dB | 72.3 dB |
| slow, 4.5 kHz (9 bins) | 68.3 dB | 67.3 dB | |

The one case under 50% by more than 1 dB, 45% at slow, was run again with the sine at 9 bins of the record, and there 45% came out 1.0 dB above 50%. The difference changes sign from one record to the next, so it is the scatter of a single record, about 1.5 dB, and no loss from the duty shows. Every figure is met against the 66 dB row. The runs are transistor transients of the extracted core (reduced netlists), noiseless, at 0.71 to 0.73 s of CPU a clock.

## Rerun with the present DAC, bias and amplifier

The figures above were made with the previous DAC cell. `make duty` was run again with the DAC of doc/notes/dac-fast-start-release.md, the bias of doc/notes/bias-ctat-headroom.md and the amplifier of doc/notes/amp-headroom-swing.md, and the 50% column is the `conversion` bench of the same circuit (`signoff sim signoff/nilsa.toml conversion --corner CORNER`). Second harmonic in brackets.

| corner | 45% | 50% | 55% |
|---|---|---|---|
| tt, 3.5 kHz | 67.76 dB (-70.3 dBc) | 67.84 dB (-69.9 dBc) | 69.45 dB (-70.9 dBc) |
| slow, 3.5 kHz | 73.11 dB (-77.3 dBc) | 70.41 dB (-73.2 dBc) | 67.89 dB (-69.7 dBc) |

Every figure meets the 66 dB row. At slow the SNDR falls by 5.2 dB from 45% to 55%, and at tt it rises by 1.7 dB, so the duty shows no effect of one sign; the second harmonic, which sets most of each difference, moves by up to 7.6 dB between these three records at slow. The model gives 72.8 dB (tt) and 78.3 dB (slow) for the 50% record, noiseless. The runs are transistor transients of the extracted core (reduced netlists), noiseless, at 2.1 to 2.2 s of CPU a clock with eight records on eight cores.
