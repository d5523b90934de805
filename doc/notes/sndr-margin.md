# SNDR margin of the loop

With its pole and zero solved, its DAC noise counted once and four tones judged, the previous loop gave about 66.6 dB at fast on its worst tone, 0.6 dB over the specification's 66 dB. The aim was 69 dB at every corner with noise, and a noiseless SQNR of 71 dB at every tone. Two effects hold the loop back. The passive section is a lossy integrator whose pole moves with rhigh from 1.5 kHz at slow to 4.2 kHz at fast, so one noise-transfer zero sits inside the band instead of at DC. And the DAC's reference noise below 1 kHz multiplies the signal, which puts noise skirts around the tone.

## What was changed

- A resonator pair (`XRQP`, `XRQN` in `nilsa_passive`, rhigh, 4.0 Mohm or 8 Rin at tt) feeds each passive output back to the opposite virtual ground. It turns the loop filter's two poles into a resonance inside the band, so the noise-transfer zeros move from DC to 2.3, 3.2 and 5.2 kHz at slow, tt and fast (eigenvalues of the model's network with the block runs of attempt 1). The lossy section damps them to a Q of only 1.0 to 1.3. Its transmission gates open in bypass, so the trim ramps see the integrator alone. rhigh has about six times rppd's sheet resistance, so each resistor covers 617 um2 against 3892 um2 in rppd at the same 0.5 um width, and little body capacitance reaches the virtual grounds. It also tracks Ra, so the section's loading by the pair stays at a gain of 0.60 at every corner.
- Cp is 18 pF in place of 12 pF and Rb is 40 kohm in place of 52 kohm, so the unloaded (Ra + Rb) Cp rises 1.5 times and Rb Cp rises about 1.2 times. The loaded pole is 2.64 kHz at tt, 1.66 kHz at slow and 4.68 kHz at fast.
- The bias core's mirrors (`XMN1`, `XMN2`, `XMP1`, `XMP2`, `XMPA`, `XMPI1`, `XMPB`) are four times larger in area at the same W/L, because their flicker noise reaches Idac below the DAC's gate-filter pole. The DAC noise seen by the loop fell from 36.6, 32.9 and 42.8 uV to 25.0, 26.0 and 25.9 uV at tt, slow and fast, and the start-up at slow moved from 17.3 to 17.5 us.

## Attempts

The first column names each loop. Figures are `sndr_db` (worst of four tones, noise power summed over three seeds) and `sqnr_db` (worst noiseless tone) of `model_sndr`, schematic section, bias and DAC with the extracted core, unless the row says otherwise.

| attempt | tt | slow | fast | notes |
|---|---|---|---|---|
| previous loop, figures as corrected | 68.1 | 68.1 | 66.6 | worst of four tones over two seeds, white DAC noise only, from a NumPy copy of the model's equations that is not kept in the project |
| 1. resonator 4.0 Mohm, Cp 18 pF, Rb 40 kohm | 68.68 (71.00) | 68.24 (70.07) | 67.08 (68.77) | in brackets the noiseless SQNR |
| 2. attempt 1 with Cp switched by the capacitor code as the array is | not run | failed | failed | the comparator bench decided the judged +1 mV input the wrong way at fast and settled too slowly at slow, so this variant was dropped without a diagnosis |
| 3. attempt 1 with the bias mirrors four times larger | 69.06 (71.37) | 68.18 (69.88) | 67.56 (68.77) | the loop that is kept, from the clean-clone CI run of the model with its grid restarted at each clock edge |

The NumPy copy of the equations also swept the resonator from 4 to 20 Rin, the unloaded tau_p from 1 to 3 times and Rb Cp from 1 to 1.3 times, noiseless and with noise. No point of that grid held 69 dB with noise at every corner. A larger Cp lowers the pole but also the signal at the comparator, whose noise then costs more (tau_p twice the previous one gave 67.3 to 67.5 dB at every corner). An rppd resonator, whose ratio to Rin would not move with temperature, gained about 0.8 dB noiseless at fast and lost about 0.4 dB at slow, and it was not built, because six times the body area would sit on the virtual grounds, where the loop's phase margin at fast has 5.7 degrees to spare on the schematic bench (60.7 against 55).

## What is left

The aim is met at tt only. The fast corner misses the 69 dB aim by 1.4 dB and the noiseless 71 dB by 2.2 dB, and slow misses them by 0.8 and 1.1 dB. What remains there is quantisation noise with the passive pole at 4.7 kHz (rhigh at 105 C), about 31 uV of amplifier and resistor noise from 46.9 Hz, the comparator's 0.37 mV and about 26 uV of DAC reference noise. The levers are the DAC gate-filter pole (45 to 110 Hz), which lets the bias core's flicker through below it and sets the power-up time as well, an Ra whose value does not fall with temperature, and the amplifier's flicker noise.

The resonator pair is a resistive path from the amplifier's outputs to its virtual grounds (through Ra and Rres). A path of that kind gives the amplifier a second DC state at slow, with both outputs at vss, in trim reset (`signoff/pending`). Every conversion record here starts from a state at rest, and no power-up run of the whole modulator has checked that it cannot enter that state. With the bypass on and the pair open, one mismatch draw of the trim's RC deck found no operating point and fell back to a railed transient one, so the RC deck now leaves the bypass off and ties the pair's far ends to the opposite outputs, where it carries no current.
