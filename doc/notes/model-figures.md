# Model figures that rested on a kind tone and misread inputs

The model's SNDR at fast was 66.20 dB with one seed and one tone (953 Hz), 0.2 dB over the specification's 66 dB. Four of its inputs were wrong, and the figure itself was an estimate whose spread was never shown.

## Failures

| failure | cause | fix |
|---|---|---|
| pole and zero of the passive section | `passive_ac` took the two frequencies where the phase passes -45 degrees as the pole and the zero. For k(1 + s/wz)/(1 + s/wp) those points m1 and m2 satisfy fp fz = m1 m2 and fz - fp = m1 + m2, so at fast the printed 4.47 and 153.65 kHz were really 4.23 and 162.35 kHz. | `passive_ac` solves the pole and zero from m1 and m2 and prints the section's low-frequency gain as well. |
| DAC noise counted twice and as the wrong shape | The fit of W + K/f to two integrals returned a negative W at every corner, so all of the noise from 10 Hz to 8 kHz was booked as K/f. A folded term from 8 kHz to 2 MHz counted white noise a second time, although white noise steered by a +-1 bitstream keeps its density. The noise was referred through a fixed 500 kohm. | `dac_noise` writes its .noise spectrum from 1 Hz to 1 MHz. The bench draws a per-clock relative DAC error from that spectrum (seeded, FFT of Gaussian bins scaled to the interpolated density, DC bin empty), which the model multiplies into its DAC level. White noise is then counted once, and the low-frequency part acts as a gain error on the signal, as it does in the circuit. The figures are referred through the corner's own Rin. |
| step not converged | The array and Cp were integrated by forward Euler at T/64. The SQNR at fast was 67.6 to 67.7 dB at T/256 against 67.8 to 68.4 dB at T/64. | The model integrates its linear network exactly over each step (the matrix exponential of the three states, kept for the few step lengths that repeat). The step now only sets how finely the input sine is sampled. |
| one tone, one seed | The 953 Hz tone is the kindest at fast (noiseless 68.4 dB against 65.9 to 67.1 dB at 1.5 to 6 kHz), and eight seeds of the same run spread from 65.77 to 66.70 dB. | `model_sndr` runs four tones (1047, 2547, 4016 and 5984 Hz) over three fixed seeds each and once without noise. `sndr_db` is the worst tone's SNDR from its noise power summed over the seeds, and each tone's figure and seed spread are printed beside it. |

The step was checked once more on the kept loop: the worst tone rerun at T/256 over the same three seeds moved the SNDR by -0.06, -0.22 and -0.09 dB at tt, slow and fast (`model_sndr` of a clean-clone CI run, which then still held that rerun). Because the integration is exact, that change is the spread of a single-bit loop under a slightly different input sampling, the same size as the spread between seeds. The bench no longer repeats it, which saves a second Verilator build and three runs at every corner.

## Model speed

The model now runs in Verilator, one build per corner and parameter set, and every seed, tone and noiseless run takes its stimulus, seed and DAC error file from plusargs. A 65536-clock run takes about 2 s, against about 45 s in Icarus before. The sequencer's bench still runs the model in Icarus. Its first run with the exact step stalled, because the model's free-running T/64 grid drifted against the bench's clock by the femtosecond rounding of T/64, so almost every step had a new length and a new matrix exponential. The grid now restarts at every clock edge, so only two step lengths occur, and the bench finishes in about 30 s.

## Figures

Every figure below is from `signoff sim signoff/nilsa.toml model_sndr --corner CORNER` on the schematic of the section, the bias and the DAC and the extracted core, before and after the circuit changes of doc/notes/sndr-margin.md.

| corner | pole, zero read before (kHz) | pole, zero solved, same circuit (kHz) | DAC noise as counted before (uV) | DAC white floor in band (uV) |
|---|---|---|---|---|
| tt | 2.47, 128.9 | 2.38, 133.8 | 20.3 | 8.6 |
| slow | 1.54, 106.9 | 1.50, 110.0 | 17.2 | 8.0 |
| fast | 4.47, 153.7 | 4.23, 162.3 | 24.7 | 9.2 |
